* Model agreement: one segment of the transistor ramp over 0.95 Vref
.include $ROOT/benches/fixture.inc

* supply and reset
vvdd vdd 0 {vdd}
vrstn rstn 0 pwl(0 0 {2*period} 0 {2*period+1n} {vdd})

* levels from 5 ns after each CLK rise, lead-ins first
.param t0=580n
vinp sinp 0 pwl(@POSITIVE@)
vinn sinn 0 pwl(@NEGATIVE@)

.save v(vdd) v(rstn) v(clk) v(sinp) v(sinn) v(srefp) v(srefn) v(xdut.phi1e) v(xdut.phi2) v(d2) v(d1) v(d0) v(outp) v(outn)
.option klu
.tran 1n @STOP@ 0 4n

.control
set num_threads=1
run
write @RAW@ v(vdd) v(rstn) v(clk) v(sinp) v(sinn) v(srefp) v(srefn) v(xdut.phi1e) v(xdut.phi2) v(d2) v(d1) v(d0) v(outp) v(outn)
rusage time
.endc
.end
