* Stability: amplify and common-mode loop gains held in phi2
.param period=250n vcm_level=0.8 vref_high=1.3 vref_low=0.3 vin_level=0.30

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

* input through 200 ohm, code D = +1
vinp sinp 0 {vcm_level+vin_level/2}
vinn sinn 0 {vcm_level-vin_level/2}
rinp sinp inp 200
rinn sinn inn 200
vup1 up1 0 {vdd}
vup2 up2 0 0
vup3 up3 0 0
vdn1 dn1 0 0
vdn2 dn2 0 0
vdn3 dn3 0 0

* phases: DC values hold phi2, the transient runs two whole cycles
vphi1 phi1 0 dc 0 pulse({vdd} 0 125n 0.2n 0.2n 124.6n {period})
vphi1b phi1b 0 dc {vdd} pulse(0 {vdd} 125n 0.2n 0.2n 124.6n {period})
vphi1e phi1e 0 dc 0 pulse({vdd} 0 124n 0.2n 0.2n 125.6n {period})
vphi2 phi2 0 dc {vdd} pulse(0 {vdd} 150n 0.2n 0.2n 97.6n {period})
vphi2b phi2b 0 dc 0 pulse({vdd} 0 150n 0.2n 0.2n 97.6n {period})

* amplifier with a Tian probe in each output
xbias vdd vss ibias vcmi vbn vcmref vbp vbpc vbnc bias
xmdac vdd vss inp inn refp refn vcm vcmi sump sumn outp outn phi1 phi1b phi1e phi2 phi2b up1 up2 up3 dn1 dn2 dn3 mdac
xamplifier vdd vss sumn sump drivep driven vcmfb vbp vbpc vbnc ota
xcmfb vdd vss outp outn vcmfb vcm vcmref phi2b phi2 cmfb
vprobep outp drivep dc 0 ac 0
vproben outn driven dc 0 ac 0
iprobep 0 drivep dc 0 ac 0
iproben 0 driven dc 0 ac 0
cloadp outp 0 1p
cloadn outn 0 1p

* charge held in phi2: feedback units and CMFB capacitors, tied to their end-of-phi2 voltage
* The ties are 1 Megohm, not 1 Teraohm, because the off lvt top-plate switches leak nA into the
* summing nodes and would set the operating point. Their poles lie two decades below crossover.
.param tie=1meg
rholdfp sump holdfp {tie}
vholdfp holdfp outp dc 0
rholdfn sumn holdfn {tie}
vholdfn holdfn outn dc 0
rholdcp vcmfb holdcp {tie}
vholdcp holdcp outp dc 0
rholdcn vcmfb holdcn {tie}
vholdcn holdcn outn dc 0

.option klu
.save v(outp) v(outn) v(sump) v(sumn) v(vcmfb) v(drivep) v(driven) i(vprobep) i(vproben)
.tran 1n 500n

.control
set num_threads=1
run

* take the held voltages at the end of the second phi2
let held_fp = v(sump) - v(outp)
let held_fn = v(sumn) - v(outn)
let held_cp = v(vcmfb) - v(outp)
let held_cn = v(vcmfb) - v(outn)
meas tran end_fp find held_fp at=497n
meas tran end_fn find held_fn at=497n
meas tran end_cp find held_cp at=497n
meas tran end_cn find held_cn at=497n
meas tran tran_outp find v(outp) at=497n
meas tran tran_outn find v(outn) at=497n
meas tran tran_sump find v(sump) at=497n
meas tran tran_sumn find v(sumn) at=497n
meas tran tran_vcmfb find v(vcmfb) at=497n
alter vholdfp dc = tran1.end_fp
alter vholdfn dc = tran1.end_fn
alter vholdcp dc = tran1.end_cp
alter vholdcn dc = tran1.end_cn

* compare the operating point with the transient
op
let op_error = vector(5)
let op_error[0] = abs(v(outp) - tran1.tran_outp)
let op_error[1] = abs(v(outn) - tran1.tran_outn)
let op_error[2] = abs(v(sump) - tran1.tran_sump)
let op_error[3] = abs(v(sumn) - tran1.tran_sumn)
let op_error[4] = abs(v(vcmfb) - tran1.tran_vcmfb)
echo "operating point against transient in V"
echo "  outp $&v(outp) $&tran1.tran_outp"
echo "  outn $&v(outn) $&tran1.tran_outn"
echo "  sump $&v(sump) $&tran1.tran_sump"
echo "  sumn $&v(sumn) $&tran1.tran_sumn"
echo "  vcmfb $&v(vcmfb) $&tran1.tran_vcmfb"
let op_error_mv = 1e3*vecmax(op_error)
print op_error_mv

* differential loop: voltage then current injection
alter vprobep acmag = 1
alter vproben acmag = 1
alter vproben acphase = 180
ac dec 20 1k 10g
alter vprobep acmag = 0
alter vproben acmag = 0
alter iprobep acmag = 1
alter iproben acmag = 1
alter iproben acphase = 180
ac dec 20 1k 10g

* common-mode loop: voltage then current injection
alter iprobep acmag = 0
alter iproben acmag = 0
alter vprobep acmag = 1
alter vproben acmag = 1
alter vproben acphase = 0
ac dec 20 1k 10g
alter vprobep acmag = 0
alter vproben acmag = 0
alter iprobep acmag = 1
alter iproben acmag = 1
alter iproben acphase = 0
ac dec 20 1k 10g

* loop gains (Tian): T = (Tv Ti - 1) / (Tv + Ti + 2)
let dm_tv = -(ac1.v(drivep) - ac1.v(driven)) / (ac1.v(outp) - ac1.v(outn))
let dm_i = (ac2.i(vprobep) - ac2.i(vproben)) / 2
let dm_ti = -(1 + dm_i) / dm_i
let dm_loop = (dm_tv*dm_ti - 1) / (dm_tv + dm_ti + 2)
let cm_tv = -(ac3.v(drivep) + ac3.v(driven)) / (ac3.v(outp) + ac3.v(outn))
let cm_i = (ac4.i(vprobep) + ac4.i(vproben)) / 2
let cm_ti = -(1 + cm_i) / cm_i
let cm_loop = (cm_tv*cm_ti - 1) / (cm_tv + cm_ti + 2)
let dm_mag = mag(dm_loop)
let dm_phase = 180/pi*cph(dm_loop)
let cm_mag = mag(cm_loop)
let cm_phase = 180/pi*cph(cm_loop)

* crossover and margin of each loop
meas ac crossover_hz when dm_mag=1 fall=1
meas ac dm_phase_at find dm_phase at=crossover_hz
meas ac cm_crossover_hz when cm_mag=1 fall=1
meas ac cm_phase_at find cm_phase at=cm_crossover_hz
let pm_amplify_deg = 180 + dm_phase_at
let pm_cm_deg = 180 + cm_phase_at
let crossover_mhz = crossover_hz/1e6
let cm_crossover_mhz = cm_crossover_hz/1e6
let dm_low_frequency_gain_db = db(dm_loop[0])
let cm_low_frequency_gain_db = db(cm_loop[0])
let cm_low_frequency_phase_deg = cm_phase[0]
print pm_amplify_deg pm_cm_deg crossover_mhz cm_crossover_mhz
print dm_low_frequency_gain_db cm_low_frequency_gain_db cm_low_frequency_phase_deg
.endc
.end
