* SA core first decision delay
.include $ROOT/spice/sa_core.spice

.param vcm=0.8 vcmi=0.55 refp=1.3 refn=0.3
.param vdiff=0.125

* drive the supply and references
vdd vdd 0 {vdd}
vrefp refp_src 0 {refp}
rrefp refp_src refp 50
vrefn refn_src 0 {refn}
rrefn refn_src refn 50
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 50
vvcmi vcmi_src 0 {vcmi}
rvcmi vcmi_src vcmi 50

* drive the input through 200 Ohm per leg
vinp inp_src 0 {vcm+vdiff/2}
rinp inp_src inp 200
vinn inn_src 0 {vcm-vdiff/2}
rinn inn_src inn 200

* open the top plates at 5 ns and the inputs at 6 ns
vphi1e phi1e_src 0 pulse({vdd} 0 4.5n 1n 1n 100n 200n)
rphi1e phi1e_src phi1e 50
vphi1 phi1_src 0 pulse({vdd} 0 5.5n 1n 1n 100n 200n)
rphi1 phi1_src phi1 50
vphi1b phi1b_src 0 pulse(0 {vdd} 5.5n 1n 1n 100n 200n)
rphi1b phi1b_src phi1b 50

* hold the first code (1, 0, 0), threshold +Vref/8
vb2 b2_src 0 {vdd}
rb2 b2_src b2 50
vb1 b1_src 0 0
rb1 b1_src b1 50
vb0 b0_src 0 0
rb0 b0_src b0 50
vb2n b2n_src 0 0
rb2n b2n_src b2n 50
vb1n b1n_src 0 {vdd}
rb1n b1n_src b1n 50
vb0n b0n_src 0 {vdd}
rb0n b0n_src b0n 50

* clock the comparator 5 ns after the sampling instant, with a 100 ps edge
vckc ckc_src 0 pulse(0 {vdd} 10n 100p 100p 100n 200n)
rckc ckc_src ckc 50

xdut vdd 0 inp inn refp refn vcm vcmi phi1 phi1b phi1e b2 b1 b0 b2n b1n b0n ckc q qn ready
+ sa_core

* load the outputs
cq q 0 5f
cqn qn 0 5f
cready ready 0 5f

.control
set num_threads=1
save vdd ckc ready q qn

* find the input that flips the first decision
let low = 0.105
let high = 0.145
let flip = 0
let over = 0
let step = 0
while step < 11
  let middle = (low + high) / 2
  alterparam vdiff = $&middle
  reset
  tran 10p 16n
  let last = length(v(q)) - 1
  if v(q)[last] > v(qn)[last]
    let high = middle
  else
    let low = middle
  end
  echo bisection step $&step: input $&middle V
  let step = step + 1
end

* decide 1 mV above the flip point
let flip = (low + high) / 2
let over = flip + 0.001
alterparam vdiff = $&over
reset
tran 5p 16n
echo deciding at $&over V, flip point $&flip V

* time the decision from the clock edge to READY, both at half supply
let half = v(vdd)[0] / 2
meas tran delay_s trig v(ckc) val=$&half rise=1 targ v(ready) val=$&half rise=1
let delay_ns = delay_s * 1e9
print delay_ns
.endc

.end
