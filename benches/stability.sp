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
* The ties are 1 Megohm in the AC runs, not 1 Teraohm, because the off lvt top-plate switches leak
* nA into the summing nodes and would set the operating point. Their poles lie two decades below
* crossover. In the transient they are open, because at 0 V they drain the CMFB capacitors and pull
* the output common mode 170 mV below that of the step bench at ss_cold.
rholdfp sump holdfp 1e15
vholdfp holdfp outp dc 0
rholdfn sumn holdfn 1e15
vholdfn holdfn outn dc 0
rholdcp vcmfb holdcp 1e15
vholdcp holdcp outp dc 0
rholdcn vcmfb holdcn 1e15
vholdcn holdcn outn dc 0

* sampling units, tied alike to their bottom plates once the transient is over
* Without these ties the summing nodes would follow the outputs one to one at DC, where the
* capacitors give one quarter, and a false positive common-mode path would close through the tail.
rholdsp1 sump holdsp1 1e15
vholdsp1 holdsp1 xmdac.bp1 dc 0
rholdsp2 sump holdsp2 1e15
vholdsp2 holdsp2 xmdac.bp2 dc 0
rholdsp3 sump holdsp3 1e15
vholdsp3 holdsp3 xmdac.bp3 dc 0
rholdsn1 sumn holdsn1 1e15
vholdsn1 holdsn1 xmdac.bn1 dc 0
rholdsn2 sumn holdsn2 1e15
vholdsn2 holdsn2 xmdac.bn2 dc 0
rholdsn3 sumn holdsn3 1e15
vholdsn3 holdsn3 xmdac.bn3 dc 0

* local first-stage CM loop: AC forcing of the load gates and the sense diode
* The loop is broken at the mirror's drain: the load-gate current with the loop working, over the
* same current with the sense diode held, is 1 + T. The forcing goes through 1 F, so the loop
* still sets its own operating point, and the resistors stay open until the AC runs.
vforcelb forcelb 0 dc 0 ac 0
cforcelb forcelb forcelbc 1
rforcelb forcelbc xamplifier.loadbias 1e12
vforcesn forcesn 0 dc 0 ac 0
cforcesn forcesn forcesnc 1
rforcesn forcesnc xamplifier.sense 1e12
* Hold the summing nodes as well. Through the tail's output resistance the first stage has a
* positive common-mode path from the outputs back to MID that the local loop overrides, and left
* in, it turns the local loop's low-frequency phase by 180 degrees.
cground ground groundc 1
rgroundp groundc sump 1e12
rgroundn groundc sumn 1e12
vground ground 0 dc 0 ac 0

.option klu
.save v(outp) v(outn) v(sump) v(sumn) v(vcmfb) v(drivep) v(driven) i(vprobep) i(vproben) i(vforcelb)
+ v(xmdac.bp1) v(xmdac.bp2) v(xmdac.bp3) v(xmdac.bn1) v(xmdac.bn2) v(xmdac.bn3)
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
let held_sp1 = v(sump) - v(xmdac.bp1)
meas tran end_sp1 find held_sp1 at=497n
let held_sp2 = v(sump) - v(xmdac.bp2)
meas tran end_sp2 find held_sp2 at=497n
let held_sp3 = v(sump) - v(xmdac.bp3)
meas tran end_sp3 find held_sp3 at=497n
let held_sn1 = v(sumn) - v(xmdac.bn1)
meas tran end_sn1 find held_sn1 at=497n
let held_sn2 = v(sumn) - v(xmdac.bn2)
meas tran end_sn2 find held_sn2 at=497n
let held_sn3 = v(sumn) - v(xmdac.bn3)
meas tran end_sn3 find held_sn3 at=497n
meas tran tran_outp find v(outp) at=497n
meas tran tran_outn find v(outn) at=497n
meas tran tran_sump find v(sump) at=497n
meas tran tran_sumn find v(sumn) at=497n
meas tran tran_vcmfb find v(vcmfb) at=497n
alter vholdfp dc = tran1.end_fp
alter rholdfp = 1meg
alter vholdfn dc = tran1.end_fn
alter rholdfn = 1meg
alter vholdcp dc = tran1.end_cp
alter rholdcp = 1meg
alter vholdcn dc = tran1.end_cn
alter rholdcn = 1meg
alter vholdsp1 dc = tran1.end_sp1
alter rholdsp1 = 1meg
alter vholdsp2 dc = tran1.end_sp2
alter rholdsp2 = 1meg
alter vholdsp3 dc = tran1.end_sp3
alter rholdsp3 = 1meg
alter vholdsn1 dc = tran1.end_sn1
alter rholdsn1 = 1meg
alter vholdsn2 dc = tran1.end_sn2
alter rholdsn2 = 1meg
alter vholdsn3 dc = tran1.end_sn3
alter rholdsn3 = 1meg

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
ac dec 20 100 10g
alter vprobep acmag = 0
alter vproben acmag = 0
alter iprobep acmag = 1
alter iproben acmag = 1
alter iproben acphase = 180
ac dec 20 100 10g

* common-mode loop: voltage then current injection
alter iprobep acmag = 0
alter iproben acmag = 0
alter vprobep acmag = 1
alter vproben acmag = 1
alter vproben acphase = 0
ac dec 20 100 10g
alter vprobep acmag = 0
alter vproben acmag = 0
alter iprobep acmag = 1
alter iproben acmag = 1
alter iproben acphase = 0
ac dec 20 100 10g

* local CM loop: load gates driven, then again with the sense diode held
alter iprobep acmag = 0
alter iproben acmag = 0
alter vforcelb acmag = 1
alter rforcelb = 1m
alter rgroundp = 1m
alter rgroundn = 1m
ac dec 20 100 10g
alter rforcesn = 1m
ac dec 20 100 10g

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
let local_loop = ac5.i(vforcelb) / ac6.i(vforcelb) - 1
let local_mag = mag(local_loop)
let local_phase = 180/pi*cph(local_loop)

* crossover and margin of each loop
meas ac crossover_hz when dm_mag=1 fall=1
meas ac dm_phase_at find dm_phase at=crossover_hz
meas ac cm_crossover_hz when cm_mag=1 fall=1
meas ac cm_phase_at find cm_phase at=cm_crossover_hz
let pm_amplify_deg = 180 + dm_phase_at
let pm_cm_deg = 180 + cm_phase_at
meas ac local_crossover_hz when local_mag=1 fall=1
meas ac local_phase_at find local_phase at=local_crossover_hz
let pm_local_cm_deg = 180 + local_phase_at
let local_cm_crossover_mhz = local_crossover_hz/1e6
let crossover_mhz = crossover_hz/1e6
let cm_crossover_mhz = cm_crossover_hz/1e6
let dm_low_frequency_gain_db = db(dm_loop[0])
let cm_low_frequency_gain_db = db(cm_loop[0])
let local_cm_low_frequency_gain_db = db(local_loop[0])

* low-frequency phase of each loop, near 0 for negative feedback and near 180 for a sign slip
let dm_low_frequency_phase_deg = dm_phase[0]
let cm_low_frequency_phase_deg = cm_phase[0]
let local_cm_low_frequency_phase_deg = local_phase[0]
print pm_amplify_deg pm_cm_deg pm_local_cm_deg crossover_mhz cm_crossover_mhz local_cm_crossover_mhz
print dm_low_frequency_gain_db cm_low_frequency_gain_db local_cm_low_frequency_gain_db
print dm_low_frequency_phase_deg cm_low_frequency_phase_deg local_cm_low_frequency_phase_deg
.endc
.end
