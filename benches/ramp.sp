* Ramp: one segment of the staircase over 0.95 Vref
.include fixture.inc

* supply and reset
vvdd vdd 0 {vdd}
vrstn rstn 0 pwl(0 0 {2*period} 0 {2*period+1n} {vdd})

* staircase levels in volts (Vref = 1 V), two lead-ins, 19 levels and the next level
* Levels step by 15 mV within 60 mV of each deciding threshold and at both ends, and
* by 42.5 to 50 mV between. Each segment's lead-ins are the two levels below its first.
.param segment=0
.param p0  = {segment == 0 ?    -0.98 : segment == 1 ?   -0.525 : segment == 2 ?  -0.0725 :   0.4125}
.param p1  = {segment == 0 ?   -0.965 : segment == 1 ?   -0.475 : segment == 2 ?   -0.025 :   0.4275}
.param p2  = {segment == 0 ?    -0.95 : segment == 1 ?  -0.4275 : segment == 2 ?    0.025 :    0.475}
.param p3  = {segment == 0 ?   -0.935 : segment == 1 ?  -0.4125 : segment == 2 ?   0.0725 :    0.525}
.param p4  = {segment == 0 ?    -0.92 : segment == 1 ?  -0.3975 : segment == 2 ?   0.0875 :   0.5725}
.param p5  = {segment == 0 ?   -0.905 : segment == 1 ?  -0.3825 : segment == 2 ?   0.1025 :   0.5875}
.param p6  = {segment == 0 ?    -0.89 : segment == 1 ?  -0.3675 : segment == 2 ?   0.1175 :   0.6025}
.param p7  = {segment == 0 ?  -0.8475 : segment == 1 ?  -0.3525 : segment == 2 ?   0.1325 :   0.6175}
.param p8  = {segment == 0 ?   -0.805 : segment == 1 ?  -0.3375 : segment == 2 ?   0.1475 :   0.6325}
.param p9  = {segment == 0 ?  -0.7625 : segment == 1 ?  -0.3225 : segment == 2 ?   0.1625 :   0.6475}
.param p10 = {segment == 0 ?    -0.72 : segment == 1 ?   -0.275 : segment == 2 ?   0.1775 :   0.6625}
.param p11 = {segment == 0 ?  -0.6775 : segment == 1 ?   -0.225 : segment == 2 ?    0.225 :   0.6775}
.param p12 = {segment == 0 ?  -0.6625 : segment == 1 ?  -0.1775 : segment == 2 ?    0.275 :     0.72}
.param p13 = {segment == 0 ?  -0.6475 : segment == 1 ?  -0.1625 : segment == 2 ?   0.3225 :   0.7625}
.param p14 = {segment == 0 ?  -0.6325 : segment == 1 ?  -0.1475 : segment == 2 ?   0.3375 :    0.805}
.param p15 = {segment == 0 ?  -0.6175 : segment == 1 ?  -0.1325 : segment == 2 ?   0.3525 :   0.8475}
.param p16 = {segment == 0 ?  -0.6025 : segment == 1 ?  -0.1175 : segment == 2 ?   0.3675 :     0.89}
.param p17 = {segment == 0 ?  -0.5875 : segment == 1 ?  -0.1025 : segment == 2 ?   0.3825 :    0.905}
.param p18 = {segment == 0 ?  -0.5725 : segment == 1 ?  -0.0875 : segment == 2 ?   0.3975 :     0.92}
.param p19 = {segment == 0 ?   -0.525 : segment == 1 ?  -0.0725 : segment == 2 ?   0.4125 :    0.935}
.param p20 = {segment == 0 ?   -0.475 : segment == 1 ?   -0.025 : segment == 2 ?   0.4275 :     0.95}
.param p21 = {segment == 0 ?  -0.4275 : segment == 1 ?    0.025 : segment == 2 ?    0.475 :    0.965}

* hold each level from 5 ns after CLK rises, so that it is still at the sampling edge
* The last level is reached after the last conversion and only marks the step size.
.param t0=580n
vinp sinp 0 pwl(0 {vcm_level+p0/2} {t0+1*period} {vcm_level+p0/2} {t0+1*period+1n} {vcm_level+p1/2}
+ {t0+2*period} {vcm_level+p1/2} {t0+2*period+1n} {vcm_level+p2/2}
+ {t0+3*period} {vcm_level+p2/2} {t0+3*period+1n} {vcm_level+p3/2}
+ {t0+4*period} {vcm_level+p3/2} {t0+4*period+1n} {vcm_level+p4/2}
+ {t0+5*period} {vcm_level+p4/2} {t0+5*period+1n} {vcm_level+p5/2}
+ {t0+6*period} {vcm_level+p5/2} {t0+6*period+1n} {vcm_level+p6/2}
+ {t0+7*period} {vcm_level+p6/2} {t0+7*period+1n} {vcm_level+p7/2}
+ {t0+8*period} {vcm_level+p7/2} {t0+8*period+1n} {vcm_level+p8/2}
+ {t0+9*period} {vcm_level+p8/2} {t0+9*period+1n} {vcm_level+p9/2}
+ {t0+10*period} {vcm_level+p9/2} {t0+10*period+1n} {vcm_level+p10/2}
+ {t0+11*period} {vcm_level+p10/2} {t0+11*period+1n} {vcm_level+p11/2}
+ {t0+12*period} {vcm_level+p11/2} {t0+12*period+1n} {vcm_level+p12/2}
+ {t0+13*period} {vcm_level+p12/2} {t0+13*period+1n} {vcm_level+p13/2}
+ {t0+14*period} {vcm_level+p13/2} {t0+14*period+1n} {vcm_level+p14/2}
+ {t0+15*period} {vcm_level+p14/2} {t0+15*period+1n} {vcm_level+p15/2}
+ {t0+16*period} {vcm_level+p15/2} {t0+16*period+1n} {vcm_level+p16/2}
+ {t0+17*period} {vcm_level+p16/2} {t0+17*period+1n} {vcm_level+p17/2}
+ {t0+18*period} {vcm_level+p17/2} {t0+18*period+1n} {vcm_level+p18/2}
+ {t0+19*period} {vcm_level+p18/2} {t0+19*period+1n} {vcm_level+p19/2}
+ {t0+20*period} {vcm_level+p19/2} {t0+20*period+1n} {vcm_level+p20/2}
+ {t0+21*period} {vcm_level+p20/2} {t0+21*period+1n} {vcm_level+p21/2})
vinn sinn 0 pwl(0 {vcm_level-p0/2} {t0+1*period} {vcm_level-p0/2} {t0+1*period+1n} {vcm_level-p1/2}
+ {t0+2*period} {vcm_level-p1/2} {t0+2*period+1n} {vcm_level-p2/2}
+ {t0+3*period} {vcm_level-p2/2} {t0+3*period+1n} {vcm_level-p3/2}
+ {t0+4*period} {vcm_level-p3/2} {t0+4*period+1n} {vcm_level-p4/2}
+ {t0+5*period} {vcm_level-p4/2} {t0+5*period+1n} {vcm_level-p5/2}
+ {t0+6*period} {vcm_level-p5/2} {t0+6*period+1n} {vcm_level-p6/2}
+ {t0+7*period} {vcm_level-p6/2} {t0+7*period+1n} {vcm_level-p7/2}
+ {t0+8*period} {vcm_level-p7/2} {t0+8*period+1n} {vcm_level-p8/2}
+ {t0+9*period} {vcm_level-p8/2} {t0+9*period+1n} {vcm_level-p9/2}
+ {t0+10*period} {vcm_level-p9/2} {t0+10*period+1n} {vcm_level-p10/2}
+ {t0+11*period} {vcm_level-p10/2} {t0+11*period+1n} {vcm_level-p11/2}
+ {t0+12*period} {vcm_level-p11/2} {t0+12*period+1n} {vcm_level-p12/2}
+ {t0+13*period} {vcm_level-p12/2} {t0+13*period+1n} {vcm_level-p13/2}
+ {t0+14*period} {vcm_level-p13/2} {t0+14*period+1n} {vcm_level-p14/2}
+ {t0+15*period} {vcm_level-p14/2} {t0+15*period+1n} {vcm_level-p15/2}
+ {t0+16*period} {vcm_level-p15/2} {t0+16*period+1n} {vcm_level-p16/2}
+ {t0+17*period} {vcm_level-p16/2} {t0+17*period+1n} {vcm_level-p17/2}
+ {t0+18*period} {vcm_level-p17/2} {t0+18*period+1n} {vcm_level-p18/2}
+ {t0+19*period} {vcm_level-p18/2} {t0+19*period+1n} {vcm_level-p19/2}
+ {t0+20*period} {vcm_level-p19/2} {t0+20*period+1n} {vcm_level-p20/2}
+ {t0+21*period} {vcm_level-p20/2} {t0+21*period+1n} {vcm_level-p21/2})

.save v(vdd) v(rstn) v(clk) v(sinp) v(sinn) v(srefp) v(srefn) v(xdut.phi1e) v(xdut.phi2) v(d2) v(d1) v(d0) v(outp) v(outn)
.option klu
.tran 1n 5.84u 0 4n

.control
set num_threads=1
run
write ramp.raw v(vdd) v(rstn) v(clk) v(sinp) v(sinn) v(srefp) v(srefn) v(xdut.phi1e) v(xdut.phi2) v(d2) v(d1) v(d0) v(outp) v(outn)
rusage time
.endc
.end
