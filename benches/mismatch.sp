* Mismatch: full-scale and inner levels after reset, one sample a run
.include fixture.inc

* supply and reset
vvdd vdd 0 {vdd}
vrstn rstn 0 pwl(0 0 {2*period} 0 {2*period+1n} {vdd})

* one level each cycle from the first conversion after reset (700 ns)
* The inner levels give D = -2, +2, -1, +1 and an ideal residue of 0, so they alone see the unit ratios.
.param t0=580n
.param l0=-1.0 l1=1.0 l2=-0.5 l3=0.5 l4=-0.25 l5=0.25
vinp sinp 0 pwl(0 {vcm_level+l0/2} {t0+1*period} {vcm_level+l0/2} {t0+1*period+1n} {vcm_level+l1/2}
+ {t0+2*period} {vcm_level+l1/2} {t0+2*period+1n} {vcm_level+l2/2} {t0+3*period} {vcm_level+l2/2} {t0+3*period+1n} {vcm_level+l3/2}
+ {t0+4*period} {vcm_level+l3/2} {t0+4*period+1n} {vcm_level+l4/2} {t0+5*period} {vcm_level+l4/2} {t0+5*period+1n} {vcm_level+l5/2})
vinn sinn 0 pwl(0 {vcm_level-l0/2} {t0+1*period} {vcm_level-l0/2} {t0+1*period+1n} {vcm_level-l1/2}
+ {t0+2*period} {vcm_level-l1/2} {t0+2*period+1n} {vcm_level-l2/2} {t0+3*period} {vcm_level-l2/2} {t0+3*period+1n} {vcm_level-l3/2}
+ {t0+4*period} {vcm_level-l3/2} {t0+4*period+1n} {vcm_level-l4/2} {t0+5*period} {vcm_level-l4/2} {t0+5*period+1n} {vcm_level-l5/2})

.save v(vdd) v(rstn) v(sinp) v(sinn) v(srefp) v(srefn) v(xdut.phi1e) v(xdut.phi2) v(d2) v(d1) v(d0) v(outp) v(outn) v(xdut.phi1) v(vcm) v(clk)
.option klu
.tran 1n 2.1u 0 4n

.control
set num_threads=1
run
write mismatch.raw v(vdd) v(rstn) v(sinp) v(sinn) v(srefp) v(srefn) v(xdut.phi1e) v(xdut.phi2) v(d2) v(d1) v(d0) v(outp) v(outn) v(xdut.phi1) v(vcm) v(clk)
rusage time
.endc
.end
