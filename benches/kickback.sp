* Kickback: SA core top plates through one decision, and the SA branch noise
.include $ROOT/spice/sa_core.spice

.param vcm=0.8 vcmi=0.55 refp=1.3 refn=0.3
.param vdiff=0.135 pair_gate=0.55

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

* clock the comparator 5 ns after the sampling instant, for 5 ns
vckc ckc_src 0 pulse(0 {vdd} 9.5n 1n 1n 4n 200n)
rckc ckc_src ckc 50

xdut vdd 0 inp inn refp refn vcm vcmi phi1 phi1b phi1e b2 b1 b0 b2n b1n b0n ckc q qn ready
+ sa_core

* load the outputs
cq q 0 5f
cqn qn 0 5f
cready ready 0 5f

* one input device of the comparator at the start of integration, drain held at its reset level
* The source sits on a fixed level because the tail node is a virtual ground for a differential
* input. The level is taken from a half replica of the tail and one input device.
xhalftail halftail 0 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0
xhalfpair 0 halfgate halftail vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=4
+ ad=4.06 as=6.09 pd=29.16 ps=43.74 nrd=0.0104 nrs=0.0104 sa=0 sb=0 sd=0
vhalfgate halfgate 0 {pair_gate}
xpair pairdrain pairgate pairsource vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=4
+ ad=4.06 as=6.09 pd=29.16 ps=43.74 nrd=0.0104 nrs=0.0104 sa=0 sb=0 sd=0
vpairgate pairgate 0 dc {pair_gate} ac 1
vpairsource pairsource 0 1
rsense pairdrain 0 1 noisy=0

* mark half the supply for the timing
bhalf half 0 v=v(vdd)/2

* read the temperature for kT
btemperature temperature 0 v=temper
rtemperature temperature 0 1

.control
set num_threads=1
save v(xdut.topp) v(xdut.topn) v(ckc) v(ready) v(half)

* set up both decisions, one above and one below the threshold
* Every vector is made before the first analysis, since one made later
* belongs to that analysis's plot and is lost at the next.
let inputs = vector(2)
let inputs[0] = 0.135
let inputs[1] = 0.115
let before = vector(2)
let at_decision = vector(2)
let peak = vector(2)
let after = vector(2)
let decision = vector(2)
let common_mode = vector(2)
let index = 0
let level = 0
let attenuation = 0
let kickback_decision_mv = 0
let kickback_peak_mv = 0
let kickback_residual_mv = 0
let decision_ns = 0
let integration_ns = 0
let gate_level = 0
let tail_level = 0
let kt = 0
let device_density = 0
let comparator_noise_uv = 0
let sa_sampling_uv = 0
let sa_noise_uv = 0

* decide once on each side of the threshold
while index < 2
  let level = inputs[index]
  alterparam vdiff = $&level
  reset
  tran 10p 20n

  * read the top-plate difference before, during and after the decision
  let top = v(xdut.topp) - v(xdut.topn)
  meas tran top_before find top at=9.4n
  meas tran cm_before find v(xdut.topp) at=9.4n
  meas tran clock_time when v(ckc)=v(half) rise=1
  meas tran top_ready find top when v(ready)=v(half) rise=1
  meas tran ready_time when v(ready)=v(half) rise=1
  meas tran top_high max top from=9.5n to=15.5n
  meas tran top_low min top from=9.5n to=15.5n
  meas tran top_after find top at=19.5n
  let before[index] = top_before
  let at_decision[index] = top_ready - top_before
  let peak[index] = abs(top_high - top_before)
  if abs(top_low - top_before) > peak[index]
    let peak[index] = abs(top_low - top_before)
  end
  let after[index] = top_after - top_before
  let decision[index] = ready_time - clock_time
  let common_mode[index] = cm_before - top_before / 2
  echo input $&level V: top difference $&top_before V, at READY $&top_ready V, after reset $&top_after V
  let index = index + 1
end

* refer the disturbance to the input through the measured attenuation
let attenuation = (before[1] - before[0]) / (inputs[0] - inputs[1])
let kickback_decision_mv = 1e3 * vecmax(abs(at_decision)) / attenuation
let kickback_peak_mv = 1e3 * vecmax(peak) / attenuation
let kickback_residual_mv = 1e3 * vecmax(abs(after)) / attenuation
print attenuation kickback_decision_mv kickback_peak_mv kickback_residual_mv

* take 40 % of the decision time as the integration time
* The latch nodes of the extracted core carry no names. On the schematic core the outputs leave
* ground after 0.21 of 0.45 ns at tt and 0.30 of 0.75 ns at ss_cold, and the shorter share is kept.
let decision_ns = 1e9 * mean(decision)
let integration_ns = 0.4 * decision_ns
print decision_ns integration_ns

* bias the input device at the top-plate common mode and the tail level
let gate_level = mean(common_mode)
alter vhalfgate dc = gate_level
alter vpairgate dc = gate_level
op
let tail_level = v(halftail)
let kt = 1.380649e-23 * (v(temperature) + 273.15)
alter vpairsource dc = tail_level
echo input device at $&gate_level V on its gate and $&tail_level V on its source

* refer one device's drain noise to its gate
noise v(pairdrain) vpairgate lin 1 100meg 100meg
let device_density = inoise_spectrum
echo input-referred density of one device $&device_density V/rtHz at 100 MHz

* integrate both devices over the integration time, a window of bandwidth 1/(2 T)
let comparator_noise_uv = 1e6 * device_density / sqrt(1e-9 * integration_ns)

* add the sampled kT/C of the SA DAC, 400 fF a side, through the attenuation
let sa_sampling_uv = 1e6 * sqrt(2 * kt / (400e-15 * attenuation))
let sa_noise_uv = sqrt(comparator_noise_uv^2 + sa_sampling_uv^2)
print comparator_noise_uv sa_sampling_uv sa_noise_uv
.endc

.end
