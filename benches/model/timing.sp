* Model timing: sampling edges of both branches, their delays and the amplify time
.param period=250n first_fall=200n vcm_level=0.8 vref_high=1.3 vref_low=0.3
.param conversion=40n level=0.2 slope=11.94e6

* supplies, references and bias
vvdd vdd 0 {vdd}
vvss vss 0 0
vrefp srefp 0 {vref_high}
rrefp srefp refp 50
vrefn srefn 0 {vref_low}
rrefn srefn refn 50
vvcm svcm 0 {vcm_level}
rvcm svcm vcm 50
ibias vdd ibias 10u

* clock through 50 ohm, 1 ns edges, high while tracking
vclk sclk 0 pulse({vdd} 0 {first_fall} 1n 1n {period/2-1n} {period})
rclk sclk clk 50

* DONE at the conversion-time limit, low again after tracking has begun
vdone sdone 0 pulse(0 {vdd} {first_fall+conversion} 0.1n 0.1n {period/2-conversion+5n} {period})
rdone sdone done 50

* input: 0 V, then +level and -level for the branch gains, then a ramp
* The ramp has the full-scale 1.9 MHz sine's largest slope and crosses zero at
* the fourth CLK fall, so the sample lands on it whatever the delays.
.param t3={first_fall+3*period}
.param ramp_start={t3-level/slope} ramp_end={t3+level/slope}
vinp sinp 0 pwl(0 {vcm_level} {first_fall+period-20n} {vcm_level} {first_fall+period-19n} {vcm_level+level/2}
+ {first_fall+2*period-20n} {vcm_level+level/2} {first_fall+2*period-19n} {vcm_level-level/2}
+ {ramp_start} {vcm_level-level/2} {ramp_end} {vcm_level+level/2})
vinn sinn 0 pwl(0 {vcm_level} {first_fall+period-20n} {vcm_level} {first_fall+period-19n} {vcm_level-level/2}
+ {first_fall+2*period-20n} {vcm_level-level/2} {first_fall+2*period-19n} {vcm_level+level/2}
+ {ramp_start} {vcm_level+level/2} {ramp_end} {vcm_level-level/2})
rinp sinp inp 200
rinn sinn inn 200

* both branches with fixed codes: first SA code (1, 0, 0), MDAC code D = 0
vb2 b2 0 {vdd}
vb1 b1 0 0
vb0 b0 0 0
vb2n b2n 0 0
vb1n b1n 0 {vdd}
vb0n b0n 0 {vdd}
vckc ckc 0 0
vup1 up1 0 0
vup2 up2 0 0
vup3 up3 0 0
vdn1 dn1 0 0
vdn2 dn2 0 0
vdn3 dn3 0 0

xbias vdd vss ibias vcmi vbn vcmref vbp vbpc vbnc bias
xclock vdd vss clk done phi1 phi1b phi1e phi1eb phi2 phi2b clkgen
xsa vdd vss inp inn refp refn vcm vcmi phi1 phi1b phi1e b2 b1 b0 b2n b1n b0n ckc q qn ready sa_core
xmdac vdd vss inp inn refp refn vcm vcmi sump sumn outp outn phi1 phi1b phi1e phi2 phi2b up1 up2 up3 dn1 dn2 dn3 mdac
xamplifier vdd vss sumn sump outp outn vcmfb vbp vbpc vbnc ota
xcmfb vdd vss outp outn vcmfb vcm vcmref phi2b phi2 cmfb

* loads and the stage's wire estimates
cloadp outp 0 1p
cloadn outn 0 1p
cq q 0 5f
cqn qn 0 5f
cready ready 0 5f
cwire_vcmi vcmi 0 10f

.save v(vdd) v(clk) v(sinp) v(sinn) v(phi1) v(phi1e) v(phi2) v(outp) v(outn) v(xsa.topp) v(xsa.topn)
.option klu
.tran 1n {first_fall+3*period+period/2+8n} 0 0.5n

.control
set num_threads=1
run
write timing.raw v(vdd) v(clk) v(sinp) v(sinn) v(phi1) v(phi1e) v(phi2) v(outp) v(outn) v(xsa.topp) v(xsa.topn)
rusage time
.endc
.end
