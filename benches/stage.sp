* Stage: eight conversions across the range
.include fixture.inc

* supply and reset
vvdd vdd 0 {vdd}
vrstn rstn 0 pwl(0 0 {2*period} 0 {2*period+1n} {vdd})

* one level each cycle from the first conversion after reset (700 ns)
.param t0=580n
.param l0=-1.0 l1=-0.55 l2=-0.30 l3=0.02 l4=0.20 l5=0.30 l6=0.60 l7=1.0
vinp sinp 0 pwl(0 {vcm_level+l0/2} {t0+1*period} {vcm_level+l0/2} {t0+1*period+1n} {vcm_level+l1/2}
+ {t0+2*period} {vcm_level+l1/2} {t0+2*period+1n} {vcm_level+l2/2} {t0+3*period} {vcm_level+l2/2} {t0+3*period+1n} {vcm_level+l3/2}
+ {t0+4*period} {vcm_level+l3/2} {t0+4*period+1n} {vcm_level+l4/2} {t0+5*period} {vcm_level+l4/2} {t0+5*period+1n} {vcm_level+l5/2}
+ {t0+6*period} {vcm_level+l5/2} {t0+6*period+1n} {vcm_level+l6/2} {t0+7*period} {vcm_level+l6/2} {t0+7*period+1n} {vcm_level+l7/2})
vinn sinn 0 pwl(0 {vcm_level-l0/2} {t0+1*period} {vcm_level-l0/2} {t0+1*period+1n} {vcm_level-l1/2}
+ {t0+2*period} {vcm_level-l1/2} {t0+2*period+1n} {vcm_level-l2/2} {t0+3*period} {vcm_level-l2/2} {t0+3*period+1n} {vcm_level-l3/2}
+ {t0+4*period} {vcm_level-l3/2} {t0+4*period+1n} {vcm_level-l4/2} {t0+5*period} {vcm_level-l4/2} {t0+5*period+1n} {vcm_level-l5/2}
+ {t0+6*period} {vcm_level-l5/2} {t0+6*period+1n} {vcm_level-l6/2} {t0+7*period} {vcm_level-l6/2} {t0+7*period+1n} {vcm_level-l7/2})

.save v(vdd) v(rstn) v(sinp) v(sinn) v(srefp) v(srefn) v(xdut.phi1e) v(xdut.phi2) v(d2) v(d1) v(d0) v(outp) v(outn) v(clk)
.option klu
.tran 1n 2.6u 0 4n

.control
set num_threads=1
run
write stage.raw v(vdd) v(rstn) v(sinp) v(sinn) v(srefp) v(srefn) v(xdut.phi1e) v(xdut.phi2) v(d2) v(d1) v(d0) v(outp) v(outn) v(clk)
rusage time
.endc
.end
