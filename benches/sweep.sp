* Sweep: sampled delay of the input network against the input level

* supplies, references and bias, as in the stage fixture
vdd VDD 0 {vdd}
vss VSS 0 0
vrefp SREFP 0 1.3
rrefp SREFP REFP 50
vrefn SREFN 0 0.3
rrefn SREFN REFN 50
vcm SVCM 0 0.8
rvcm SVCM VCM 50
ibias VDD IBIAS 10u
xbias VDD VSS IBIAS VCMI VBN VCMREF VBP VBPC VBNC bias

* tracking phase held: PHI1 and PHI1E high, PHI2 low, no code, comparator clock low
vphi1 PHI1 0 {vdd}
vphi1b PHI1B 0 0
vphi1e PHI1E 0 {vdd}
vphi2 PHI2 0 0
vphi2b PHI2B 0 {vdd}
vcode CODE 0 0
vcodeb CODEB 0 {vdd}

* both branches, the amplifier on the summing nodes and its output loads
xsa VDD VSS INP INN REFP REFN VCM VCMI PHI1 PHI1B PHI1E CODE CODE CODE CODEB CODEB CODEB CODE Q QN READY sa_core
xmdac VDD VSS INP INN REFP REFN VCM VCMI SUMP SUMN OUTP OUTN PHI1 PHI1B PHI1E PHI2 PHI2B CODE CODE CODE CODE CODE CODE
+ mdac
xamplifier VDD VSS SUMN SUMP OUTP OUTN VCMFB VBP VBPC VBNC ota
xcmfb VDD VSS OUTP OUTN VCMFB VCM VCMREF PHI2B PHI2 cmfb
cloadp OUTP 0 1p
cloadn OUTN 0 1p

* differential level with a differential AC part, 200 ohm in each leg
vinp SINP 0 dc 0.8 ac 0.5
vinn SINN 0 dc 0.8 ac 0.5 180
rinp SINP INP 200
rinn SINN INN 200

* the corner's own supply, for the control section
.csparam corner_vdd={vdd}

.option klu

.control
set num_threads=1

* both supply ends, and the corner's own supply where it lies between them
let supplies = vector(3)
let supplies[0] = 1.62
let supplies[1] = 1.98
let supplies[2] = corner_vdd
let count = 2
if abs(corner_vdd - 1.62) > 1e-3 & abs(corner_vdd - 1.98) > 1e-3
  let count = 3
end
let levels = (vector(41) - 20) / 20
let frequency_hz = 1.9375e6
let omega = 2 * pi * frequency_hz

* sweep each supply over the levels into sweep.txt
* The log interleaves ngspice's notes with the deck's own lines, so the curve goes to a file.
echo "* sampled delay of the input network" > sweep.txt
let k = 0
while k < count
  let supply = supplies[k]
  alterparam vdd = $&supply
  reset
  let i = 0
  while i < 41
    let level = levels[i]
    let level_p = 0.8 + level / 2
    let level_n = 0.8 - level / 2
    alter vinp dc = $&level_p
    alter vinn dc = $&level_n
    set before = "$curplot"
    ac lin 1 $&frequency_hz $&frequency_hz

    * stop when the operating point fails, since ac then leaves the last plot in place
    strcmp unchanged "$curplot" "$before"
    if $unchanged = 0
      echo "Error: no operating point at $&supply V, level $&level V"
      quit 1
    end

    * The charge that the residue is made of is held across the MDAC units.
    let sampled = (v(xmdac.bp1) + v(xmdac.bp2) + v(xmdac.bp3) + v(xmdac.bpf)) / 4 - v(sump)
    let sampled = sampled - (v(xmdac.bn1) + v(xmdac.bn2) + v(xmdac.bn3) + v(xmdac.bnf)) / 4 + v(sumn)
    let delay_ns = -1e9 * ph(sampled) / omega
    let gain = mag(sampled)
    let pin_pf = 1e12 * imag((v(sinp) - v(inp)) / 200 / v(inp)) / omega
    let pin_n_pf = 1e12 * imag((v(sinn) - v(inn)) / 200 / v(inn)) / omega
    echo "sweep supply $&supply level $&level delay_ns $&delay_ns gain $&gain inp_pf $&pin_pf inn_pf $&pin_n_pf" >> sweep.txt
    let i = i + 1
  end
  let k = k + 1
end
rusage time
.endc
.end
