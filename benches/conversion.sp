* Conversion: SA timing near thresholds and at the largest DAC steps
.include fixture.inc

* supply and reset
vvdd vdd 0 {vdd}
vrstn rstn 0 pwl(0 0 {2*period} 0 {2*period+1n} {vdd})

* one level each cycle from the first conversion after reset (700 ns)
.param t0=580n
.param l0=0.95 l1=0.30 l2=-0.30 l3=0.125 l4=0.374 l5=-0.626 l6=-0.95 l7=0.62
vinp sinp 0 pwl(0 {vcm_level+l0/2} {t0+1*period} {vcm_level+l0/2} {t0+1*period+1n} {vcm_level+l1/2}
+ {t0+2*period} {vcm_level+l1/2} {t0+2*period+1n} {vcm_level+l2/2} {t0+3*period} {vcm_level+l2/2} {t0+3*period+1n} {vcm_level+l3/2}
+ {t0+4*period} {vcm_level+l3/2} {t0+4*period+1n} {vcm_level+l4/2} {t0+5*period} {vcm_level+l4/2} {t0+5*period+1n} {vcm_level+l5/2}
+ {t0+6*period} {vcm_level+l5/2} {t0+6*period+1n} {vcm_level+l6/2} {t0+7*period} {vcm_level+l6/2} {t0+7*period+1n} {vcm_level+l7/2})
vinn sinn 0 pwl(0 {vcm_level-l0/2} {t0+1*period} {vcm_level-l0/2} {t0+1*period+1n} {vcm_level-l1/2}
+ {t0+2*period} {vcm_level-l1/2} {t0+2*period+1n} {vcm_level-l2/2} {t0+3*period} {vcm_level-l2/2} {t0+3*period+1n} {vcm_level-l3/2}
+ {t0+4*period} {vcm_level-l3/2} {t0+4*period+1n} {vcm_level-l4/2} {t0+5*period} {vcm_level-l4/2} {t0+5*period+1n} {vcm_level-l5/2}
+ {t0+6*period} {vcm_level-l5/2} {t0+6*period+1n} {vcm_level-l6/2} {t0+7*period} {vcm_level-l6/2} {t0+7*period+1n} {vcm_level-l7/2})

.save v(vdd) v(rstn) v(sinp) v(sinn) v(srefp) v(srefn) v(xdut.phi1e) v(xdut.phi2) v(d2) v(d1) v(d0) v(outp) v(outn) v(xdut.ckc) v(xdut.ready) v(xdut.xsa.topp) v(xdut.xsa.topn) v(clk) v(done) v(xdut.up1) v(xdut.up2) v(xdut.up3) v(xdut.dn1) v(xdut.dn2) v(xdut.dn3) v(xdut.b2) v(xdut.b1) v(xdut.b0)
.option klu
.tran 1n 2.6u 0 4n

.control
set num_threads=1
run
write conversion.raw v(vdd) v(rstn) v(sinp) v(sinn) v(srefp) v(srefn) v(xdut.phi1e) v(xdut.phi2) v(d2) v(d1) v(d0) v(outp) v(outn) v(xdut.ckc) v(xdut.ready) v(xdut.xsa.topp) v(xdut.xsa.topn) v(clk) v(done) v(xdut.up1) v(xdut.up2) v(xdut.up3) v(xdut.dn1) v(xdut.dn2) v(xdut.dn3) v(xdut.b2) v(xdut.b1) v(xdut.b0)
rusage time
.endc
.end
