* Noise: amplify-phase estimate from .noise with the phases held in phi2
.param period=250n vcm_level=0.8 vref_high=1.3 vref_low=0.3 vin_level=0.30

* supplies, references and bias
vvdd vdd 0 {vdd}
vvss vss 0 0
* The AC value only names vrefp as the noise analysis's input, whose referred figure is not used.
vrefp srefp 0 dc {vref_high} ac 1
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

* hold phi2 with the DC values, and run two whole cycles in the transient
vphi1 phi1 0 dc 0 pulse({vdd} 0 125n 0.2n 0.2n 124.6n {period})
vphi1b phi1b 0 dc {vdd} pulse(0 {vdd} 125n 0.2n 0.2n 124.6n {period})
vphi1e phi1e 0 dc 0 pulse({vdd} 0 124n 0.2n 0.2n 125.6n {period})
vphi2 phi2 0 dc {vdd} pulse(0 {vdd} 150n 0.2n 0.2n 97.6n {period})
vphi2b phi2b 0 dc 0 pulse({vdd} 0 150n 0.2n 0.2n 97.6n {period})

* amplify network with the next stage's load
xbias vdd vss ibias vcmi vbn vcmref vbp vbpc vbnc bias
xmdac vdd vss inp inn refp refn vcm vcmi sump sumn outp outn phi1 phi1b phi1e phi2 phi2b up1 up2 up3 dn1 dn2 dn3 mdac
xamplifier vdd vss sumn sump outp outn vcmfb vbp vbpc vbnc ota
xcmfb vdd vss outp outn vcmfb vcm vcmref phi2b phi2 cmfb
cloadp outp 0 1p
cloadn outn 0 1p

* charge held in phi2, tied to its end-of-phi2 voltage
* The ties are noiseless, because their thermal noise is not in the circuit, and with noise they
* would add about 270 uV at the output at tt. They are open in the transient and 1 Megohm in the
* noise runs, because at 0 V they would drain the CMFB capacitors and lower the output common mode.
rholdfp sump holdfp 1e15 noisy=0
vholdfp holdfp outp dc 0
rholdfn sumn holdfn 1e15 noisy=0
vholdfn holdfn outn dc 0
rholdcp vcmfb holdcp 1e15 noisy=0
vholdcp holdcp outp dc 0
rholdcn vcmfb holdcn 1e15 noisy=0
vholdcn holdcn outn dc 0
rholdsp1 sump holdsp1 1e15 noisy=0
vholdsp1 holdsp1 xmdac.bp1 dc 0
rholdsp2 sump holdsp2 1e15 noisy=0
vholdsp2 holdsp2 xmdac.bp2 dc 0
rholdsp3 sump holdsp3 1e15 noisy=0
vholdsp3 holdsp3 xmdac.bp3 dc 0
rholdsn1 sumn holdsn1 1e15 noisy=0
vholdsn1 holdsn1 xmdac.bn1 dc 0
rholdsn2 sumn holdsn2 1e15 noisy=0
vholdsn2 holdsn2 xmdac.bn2 dc 0
rholdsn3 sumn holdsn3 1e15 noisy=0
vholdsn3 holdsn3 xmdac.bn3 dc 0

* one poly resistor alone, carrying 1 uA, to check that the kit's resistors make noise
xpoly polytop 0 0 sky130_fd_pr__res_high_po w=1 l=86
ipoly 0 polytop dc 1u ac 1

* read the temperature for kT
btemperature temperature 0 v=temper
rtemperature temperature 0 1

* Every vector is kept, because a save list would also drop the noise results.
.tran 1n 500n

.control
set num_threads=1

* set up the figures
* Every vector is made before the first analysis, since one made later
* belongs to that analysis's plot and is lost at the next.
let kt = 0
let poly_resistance = 0
let amplify_output_uv = 0
let loads_uv = 0
let input_pair_uv = 0
let nulling_resistors_uv = 0
let divider_nv = 0
let amplify_output_1ghz_uv = 0
let output_density_nv = 0
let poly_density = 0
let poly_noise_ratio = 0
let amplify_input_uv = 0
let mdac_sampling_uv = 0
let residue_noise_uv = 0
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

* check the operating point against the transient
op
let kt = 1.380649e-23 * (v(temperature) + 273.15)
let poly_resistance = v(polytop) / 1u
let outp_error_mv = 1e3 * abs(v(outp) - tran1.tran_outp)
let outn_error_mv = 1e3 * abs(v(outn) - tran1.tran_outn)
echo operating point against transient: outp $&outp_error_mv mV, outn $&outn_error_mv mV

* integrate the output noise of the amplify network
* The band starts at 1 kHz, the bin of a 4096-point record at 4 MS/s.
noise v(outp,outn) vrefp dec 20 1k 10g 1
let amplify_output_uv = 1e6 * onoise_total
let loads_uv = 1e6 * sqrt(onoise_total.m.xamplifier.xmloadp.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xamplifier.xmloadn.msky130_fd_pr__nfet_01v8^2)
let input_pair_uv = 1e6 * sqrt(onoise_total.m.xamplifier.xminp.msky130_fd_pr__pfet_01v8_lvt^2 + onoise_total.m.xamplifier.xminn.msky130_fd_pr__pfet_01v8_lvt^2)
let nulling_resistors_uv = 1e6 * sqrt(onoise_total_r.xamplifier.xrzp.rbody^2 + onoise_total_r.xamplifier.xrzn.rbody^2)
let divider_nv = 1e9 * sqrt(onoise_total_r.xbias.xrdiv.rbody^2 + onoise_total_r.xbias.xrref1.rbody^2 + onoise_total_r.xbias.xrref2.rbody^2)

* integrate again to 1 GHz, to show the band is covered
noise v(outp,outn) vrefp dec 20 1k 1g
let amplify_output_1ghz_uv = 1e6 * onoise_total

* read the output density at 1 MHz
noise v(outp,outn) vrefp lin 1 1meg 1meg
let output_density_nv = 1e9 * onoise_spectrum

* compare the poly resistor's spot noise at 1 MHz with 4kTR
noise v(polytop) ipoly lin 1 1meg 1meg
let poly_density = onoise_spectrum
let poly_noise_ratio = poly_density^2 / (4 * kt * poly_resistance)
echo res_high_po check: $&poly_resistance Ohm, $&poly_density V/rtHz

* refer to the input and add the sampled kT/C of four 1.1 pF units a side
let amplify_input_uv = amplify_output_uv / 4
let mdac_sampling_uv = 1e6 * sqrt(2 * kt / 4.4e-12)
let residue_noise_uv = sqrt(amplify_input_uv^2 + mdac_sampling_uv^2)
print amplify_output_uv amplify_output_1ghz_uv output_density_nv
print loads_uv input_pair_uv nulling_resistors_uv divider_nv poly_noise_ratio
print amplify_input_uv mdac_sampling_uv residue_noise_uv
.endc
.end
