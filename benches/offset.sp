* SA core offset at the first decision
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

* clock the comparator 5 ns after the sampling instant
vckc ckc_src 0 pulse(0 {vdd} 9.5n 1n 1n 100n 200n)
rckc ckc_src ckc 50

xdut vdd 0 inp inn refp refn vcm vcmi phi1 phi1b phi1e b2 b1 b0 b2n b1n b0n ckc q qn ready
+ sa_core

* load the outputs
cq q 0 5f
cqn qn 0 5f
cready ready 0 5f

.control
set num_threads=1
save q qn vdd

* set up the search, 0.5 V either side of Vref/8
* Every vector is made before the first analysis, since one made later
* belongs to that analysis's plot and is lost at the next.
let bound_low = -0.375
let bound_high = 0.625
let low = bound_low
let high = bound_high
let middle = 0
let swing = 0
let last = 0
let step = 0
let failed_searches = 0

* decide at both bounds
* A search counts as failed when a bound gives the wrong or no full decision,
* or the result ends at a bound, so that a stuck, dead or inverted comparator
* can't pass as a small offset.
alterparam vdiff = $&bound_low
reset
tran 100p 16n
let last = length(v(q)) - 1
if v(q)[last] - v(qn)[last] > -v(vdd)[last] / 2
  let failed_searches = 1
end
alterparam vdiff = $&bound_high
reset
tran 100p 16n
let last = length(v(q)) - 1
if v(q)[last] - v(qn)[last] < v(vdd)[last] / 2
  let failed_searches = 1
end
echo bounds decided, failed searches $&failed_searches

* bisect the input that flips the first decision
while step < 12
  let middle = (low + high) / 2
  alterparam vdiff = $&middle
  reset
  tran 100p 16n
  let last = length(v(q)) - 1
  let swing = v(q)[last] - v(qn)[last]
  if swing > 0
    let high = middle
  else
    let low = middle
  end
  echo bisection step $&step: input $&middle V, Q - QN $&swing V
  let step = step + 1
end
if low = bound_low
  let failed_searches = 1
end
if high = bound_high
  let failed_searches = 1
end

* report the flip point against Vref/8
let offset_mv = ((low + high) / 2 - 0.125) * 1000
print offset_mv
print failed_searches
.endc

.end
