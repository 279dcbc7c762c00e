* Model sweep: sampled delay of the input network against the input level, at the corner's supply
.include $ROOT/benches/fixture.inc

* supply, reset held, CLK high so that PHI1 and PHI1E stay high
vvdd vdd 0 {vdd}
vrstn rstn 0 0

* differential input level with a differential AC part, 200 ohm in each leg
vinp sinp 0 dc {vcm_level} ac 0.5
vinn sinn 0 dc {vcm_level} ac 0.5 180

* the corner's own supply and the common mode, for the control section
.csparam corner_vdd={vdd}
.csparam common_mode={vcm_level}

.option klu

.control
set num_threads=1
let supply = corner_vdd
let levels = (vector(41) - 20) / 20
let frequency_hz = 1.9375e6
let omega = 2 * pi * frequency_hz

* sweep the levels into sweep.txt
* The log interleaves ngspice's notes with the deck's own lines, so the curve goes to a file.
echo "* sampled delay of the input network at the corner's supply" > sweep.txt
let i = 0
while i < 41
  let level = levels[i]
  let level_p = common_mode + level / 2
  let level_n = common_mode - level / 2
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

  * Sampled differential voltage across the MDAC units, the charge that the residue is made of
  let sampled = (v(xdut.xmdac.bp1) + v(xdut.xmdac.bp2) + v(xdut.xmdac.bp3) + v(xdut.xmdac.bpf)) / 4 - v(xdut.sump)
  let sampled = sampled - (v(xdut.xmdac.bn1) + v(xdut.xmdac.bn2) + v(xdut.xmdac.bn3) + v(xdut.xmdac.bnf)) / 4 + v(xdut.sumn)
  let delay_ns = -1e9 * ph(sampled) / omega
  let gain = mag(sampled)
  let pin_pf = 1e12 * imag((v(sinp) - v(inp)) / 200 / v(inp)) / omega
  let pin_n_pf = 1e12 * imag((v(sinn) - v(inn)) / 200 / v(inn)) / omega
  echo "sweep supply $&supply level $&level delay_ns $&delay_ns gain $&gain inp_pf $&pin_pf inn_pf $&pin_n_pf" >> sweep.txt
  let i = i + 1
end
rusage time
.endc
.end
