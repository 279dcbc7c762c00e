* Ramp: one segment of the slow ramp over 0.95 Vref
.include fixture.inc

* supply and reset
vvdd vdd 0 {vdd}
vrstn rstn 0 pwl(0 0 {2*period} 0 {2*period+1n} {vdd})

* slow ramp: segment s covers 32 conversions, 1.9 Vref / 128 apart, after two lead-in conversions
.param segment=0 ramp_step={1.9/128} ramp_start={-0.95+segment*32*ramp_step} t_first=700n t_end=9.1u
.param v_begin={ramp_start-(t_first/period+2)*ramp_step} v_end={ramp_start+((t_end-t_first)/period-2)*ramp_step}
vinp sinp 0 pwl(0 {vcm_level+v_begin/2} {t_end} {vcm_level+v_end/2})
vinn sinn 0 pwl(0 {vcm_level-v_begin/2} {t_end} {vcm_level-v_end/2})

.save v(vdd) v(rstn) v(sinp) v(sinn) v(srefp) v(srefn) v(xdut.phi1e) v(xdut.phi2) v(d2) v(d1) v(d0) v(outp) v(outn)
.option klu
.tran 1n 9.1u

.control
set num_threads=1
run
write ramp.raw v(vdd) v(rstn) v(sinp) v(sinn) v(srefp) v(srefn) v(xdut.phi1e) v(xdut.phi2) v(d2) v(d1) v(d0) v(outp) v(outn)
rusage time
.endc
.end
