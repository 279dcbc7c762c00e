* Model loop: amplify loop gain held in phi2, its OTA gain and feedback factor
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

* charge held in phi2, tied to its end-of-phi2 voltage
* The ties are 1 Megohm because the off top-plate switches leak nA into the
* summing nodes. The OTA gain is taken as the loop gain over the feedback
* factor at each frequency, so the ties don't enter it.
.param tie=1meg
rholdfp sump holdfp {tie}
vholdfp holdfp outp dc 0
rholdfn sumn holdfn {tie}
vholdfn holdfn outn dc 0
rholdcp vcmfb holdcp {tie}
vholdcp holdcp outp dc 0
rholdcn vcmfb holdcn {tie}
vholdcn holdcn outn dc 0

* sampling units, tied alike to their bottom plates once the transient is over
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

.option klu
.save v(outp) v(outn) v(sump) v(sumn) v(vcmfb) v(drivep) v(driven) i(vprobep) i(vproben)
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
let held_sp1 = v(sump) - v(xmdac.bp1)
let held_sp2 = v(sump) - v(xmdac.bp2)
let held_sp3 = v(sump) - v(xmdac.bp3)
let held_sn1 = v(sumn) - v(xmdac.bn1)
let held_sn2 = v(sumn) - v(xmdac.bn2)
let held_sn3 = v(sumn) - v(xmdac.bn3)
meas tran end_fp find held_fp at=497n
meas tran end_fn find held_fn at=497n
meas tran end_cp find held_cp at=497n
meas tran end_cn find held_cn at=497n
meas tran end_sp1 find held_sp1 at=497n
meas tran end_sp2 find held_sp2 at=497n
meas tran end_sp3 find held_sp3 at=497n
meas tran end_sn1 find held_sn1 at=497n
meas tran end_sn2 find held_sn2 at=497n
meas tran end_sn3 find held_sn3 at=497n
alter vholdfp dc = tran1.end_fp
alter vholdfn dc = tran1.end_fn
alter vholdcp dc = tran1.end_cp
alter vholdcn dc = tran1.end_cn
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

* loop gain (Tian), feedback factor and OTA gain
let tv = -(ac1.v(drivep) - ac1.v(driven)) / (ac1.v(outp) - ac1.v(outn))
let probe = (ac2.i(vprobep) - ac2.i(vproben)) / 2
let ti = -(1 + probe) / probe
let loop = (tv*ti - 1) / (tv + ti + 2)
let feedback = (ac1.v(sump) - ac1.v(sumn)) / (ac1.v(outp) - ac1.v(outn))
let amplifier = loop / feedback
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
let feedback_mag = mag(feedback)

* crossover, margin, feedback factor there and low-frequency gains
meas ac crossover_hz when loop_mag=1 fall=1
meas ac phase_at find loop_phase at=crossover_hz
meas ac beta find feedback_mag at=crossover_hz
let pm_amplify_deg = 180 + phase_at
let crossover_mhz = crossover_hz/1e6
let ota_dc_gain_db = db(amplifier[0])
let loop_dc_gain_db = db(loop[0])
let low_frequency_phase_deg = loop_phase[0]
print pm_amplify_deg crossover_mhz beta ota_dc_gain_db loop_dc_gain_db low_frequency_phase_deg
.endc
.end
