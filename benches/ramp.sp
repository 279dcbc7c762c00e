* Ramp: one segment of the staircase over 0.95 Vref
.include fixture.inc

* supply and reset
vvdd vdd 0 {vdd}
vrstn rstn 0 pwl(0 0 {2*period} 0 {2*period+1n} {vdd})

* staircase levels in volts (Vref = 1 V), two lead-ins, the judged levels and the next level
* Levels lie 15 and 45 mV either side of each deciding threshold and at +-0.95 V, where the
* figures arise, with nothing between. Segments 1 and 2 judge six levels, not seven, and
* stop a period earlier, so their last parameter only repeats the next level.
.param segment=0
.param p0  = {segment == 0 ?  -0.98 : segment == 1 ?  -0.42 : segment == 2 ?  -0.11 :   0.33}
.param p1  = {segment == 0 ? -0.965 : segment == 1 ?  -0.39 : segment == 2 ?  -0.08 :   0.36}
.param p2  = {segment == 0 ?  -0.95 : segment == 1 ?  -0.36 : segment == 2 ?   0.08 :   0.39}
.param p3  = {segment == 0 ?  -0.67 : segment == 1 ?  -0.33 : segment == 2 ?   0.11 :   0.42}
.param p4  = {segment == 0 ?  -0.64 : segment == 1 ?  -0.17 : segment == 2 ?   0.14 :   0.58}
.param p5  = {segment == 0 ?  -0.61 : segment == 1 ?  -0.14 : segment == 2 ?   0.17 :   0.61}
.param p6  = {segment == 0 ?  -0.58 : segment == 1 ?  -0.11 : segment == 2 ?   0.33 :   0.64}
.param p7  = {segment == 0 ?  -0.42 : segment == 1 ?  -0.08 : segment == 2 ?   0.36 :   0.67}
.param p8  = {segment == 0 ?  -0.39 : segment == 1 ?   0.08 : segment == 2 ?   0.39 :   0.95}
.param p9  = {segment == 0 ?  -0.36 : segment == 1 ?   0.08 : segment == 2 ?   0.39 :  0.965}
.param conversions = {segment == 0 || segment == 3 ? 9 : 8}

* hold each level from 5 ns after CLK rises, so that it is still at the sampling edge
* The level after the last conversion only marks its step, and the run stops just after it.
.param t0=580n
vinp sinp 0 pwl(0 {vcm_level+p0/2} {t0+1*period} {vcm_level+p0/2} {t0+1*period+1n} {vcm_level+p1/2}
+ {t0+2*period} {vcm_level+p1/2} {t0+2*period+1n} {vcm_level+p2/2}
+ {t0+3*period} {vcm_level+p2/2} {t0+3*period+1n} {vcm_level+p3/2}
+ {t0+4*period} {vcm_level+p3/2} {t0+4*period+1n} {vcm_level+p4/2}
+ {t0+5*period} {vcm_level+p4/2} {t0+5*period+1n} {vcm_level+p5/2}
+ {t0+6*period} {vcm_level+p5/2} {t0+6*period+1n} {vcm_level+p6/2}
+ {t0+7*period} {vcm_level+p6/2} {t0+7*period+1n} {vcm_level+p7/2}
+ {t0+8*period} {vcm_level+p7/2} {t0+8*period+1n} {vcm_level+p8/2}
+ {t0+9*period} {vcm_level+p8/2} {t0+9*period+1n} {vcm_level+p9/2})
vinn sinn 0 pwl(0 {vcm_level-p0/2} {t0+1*period} {vcm_level-p0/2} {t0+1*period+1n} {vcm_level-p1/2}
+ {t0+2*period} {vcm_level-p1/2} {t0+2*period+1n} {vcm_level-p2/2}
+ {t0+3*period} {vcm_level-p2/2} {t0+3*period+1n} {vcm_level-p3/2}
+ {t0+4*period} {vcm_level-p3/2} {t0+4*period+1n} {vcm_level-p4/2}
+ {t0+5*period} {vcm_level-p4/2} {t0+5*period+1n} {vcm_level-p5/2}
+ {t0+6*period} {vcm_level-p5/2} {t0+6*period+1n} {vcm_level-p6/2}
+ {t0+7*period} {vcm_level-p6/2} {t0+7*period+1n} {vcm_level-p7/2}
+ {t0+8*period} {vcm_level-p7/2} {t0+8*period+1n} {vcm_level-p8/2}
+ {t0+9*period} {vcm_level-p8/2} {t0+9*period+1n} {vcm_level-p9/2})

.save v(vdd) v(rstn) v(clk) v(sinp) v(sinn) v(srefp) v(srefn) v(xdut.phi1e) v(xdut.phi2) v(d2) v(d1) v(d0) v(outp) v(outn) v(xdut.ckc) v(xdut.xsa.topp) v(xdut.xsa.topn)
.option klu
.tran 1n {t0+conversions*period+10n} 0 4n

.control
set num_threads=1
run
write ramp.raw v(vdd) v(rstn) v(clk) v(sinp) v(sinn) v(srefp) v(srefn) v(xdut.phi1e) v(xdut.phi2) v(d2) v(d1) v(d0) v(outp) v(outn) v(xdut.ckc) v(xdut.xsa.topp) v(xdut.xsa.topn)
rusage time
.endc
.end
