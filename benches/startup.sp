* Start-up: supply ramp with the clock running
.include fixture.inc

* supply ramps from 0 in 1 us with the clock running, reset for two cycles
vvdd vdd 0 pwl(0 0 1u {vdd})
vrstn rstn 0 pwl(0 0 {2*period} 0 {2*period+1n} {vdd/2} 1u {vdd})

* one level each cycle from the first conversion after the ramp (1.2 us)
* Twelve cycles, so that each level is converted once more after the eighth, the row's limit.
.param t0=1080n
.param l0=0.30 l1=-0.30 l2=0.95 l3=-0.95 l4=0.30 l5=-0.30 l6=0.95 l7=-0.95 l8=0.30 l9=-0.30 l10=0.95 l11=-0.95
vinp sinp 0 pwl(0 {vcm_level+l0/2} {t0+1*period} {vcm_level+l0/2} {t0+1*period+1n} {vcm_level+l1/2}
+ {t0+2*period} {vcm_level+l1/2} {t0+2*period+1n} {vcm_level+l2/2} {t0+3*period} {vcm_level+l2/2} {t0+3*period+1n} {vcm_level+l3/2}
+ {t0+4*period} {vcm_level+l3/2} {t0+4*period+1n} {vcm_level+l4/2} {t0+5*period} {vcm_level+l4/2} {t0+5*period+1n} {vcm_level+l5/2}
+ {t0+6*period} {vcm_level+l5/2} {t0+6*period+1n} {vcm_level+l6/2} {t0+7*period} {vcm_level+l6/2} {t0+7*period+1n} {vcm_level+l7/2}
+ {t0+8*period} {vcm_level+l7/2} {t0+8*period+1n} {vcm_level+l8/2} {t0+9*period} {vcm_level+l8/2} {t0+9*period+1n} {vcm_level+l9/2}
+ {t0+10*period} {vcm_level+l9/2} {t0+10*period+1n} {vcm_level+l10/2} {t0+11*period} {vcm_level+l10/2} {t0+11*period+1n} {vcm_level+l11/2})
vinn sinn 0 pwl(0 {vcm_level-l0/2} {t0+1*period} {vcm_level-l0/2} {t0+1*period+1n} {vcm_level-l1/2}
+ {t0+2*period} {vcm_level-l1/2} {t0+2*period+1n} {vcm_level-l2/2} {t0+3*period} {vcm_level-l2/2} {t0+3*period+1n} {vcm_level-l3/2}
+ {t0+4*period} {vcm_level-l3/2} {t0+4*period+1n} {vcm_level-l4/2} {t0+5*period} {vcm_level-l4/2} {t0+5*period+1n} {vcm_level-l5/2}
+ {t0+6*period} {vcm_level-l5/2} {t0+6*period+1n} {vcm_level-l6/2} {t0+7*period} {vcm_level-l6/2} {t0+7*period+1n} {vcm_level-l7/2}
+ {t0+8*period} {vcm_level-l7/2} {t0+8*period+1n} {vcm_level-l8/2} {t0+9*period} {vcm_level-l8/2} {t0+9*period+1n} {vcm_level-l9/2}
+ {t0+10*period} {vcm_level-l9/2} {t0+10*period+1n} {vcm_level-l10/2} {t0+11*period} {vcm_level-l10/2} {t0+11*period+1n} {vcm_level-l11/2})

.save v(vdd) v(rstn) v(sinp) v(sinn) v(srefp) v(srefn) v(xdut.phi1e) v(xdut.phi2) v(d2) v(d1) v(d0) v(outp) v(outn) v(clk)
.option klu
.tran 1n 4.1u 0 4n

.control
set num_threads=1
run
write startup.raw v(vdd) v(rstn) v(sinp) v(sinn) v(srefp) v(srefn) v(xdut.phi1e) v(xdut.phi2) v(d2) v(d1) v(d0) v(outp) v(outn) v(clk)
rusage time
.endc
.end
