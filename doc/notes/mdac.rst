MDAC
====

The MDAC is a flip-around switched-capacitor gain stage with three sampling units and one feedback
unit of 1.1 pF on each side (``xschem/mdac.sch``). A unit of cap_mim_m3_1 23.5 µm square measures
1.12 pF at tt in the kit's model, its perimeter term included, 0.99 pF at ff_cold and 1.26 pF at
ss_cold (ngspice AC run of one unit, 2026-12-21), so a side samples on 4.5 pF at tt. During PHI1
all four units sample the input on their bottom plates while the top plates, the summing nodes
SUMP and SUMN, are held at VCMI by an NMOS switch on PHI1E. PHI1E opens first and sets the
sampling instant, shared with the SA DAC. During PHI2 the feedback unit is switched across the OTA
and each sampling unit goes to REFP, REFN or VCM by the thermometer code, so that

    OUTP − OUTN = 4·(INP − INN) − D·(REFP − REFN).

The OTA outputs are held at VCM by a transmission gate on PHI2B whenever PHI2 is low, so the OTA
never runs open loop while the sampled charge waits for the code.

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - Units CP1 to CP3, CPF and their N twins
     - cap_mim_m3_1, 23.5 µm × 23.5 µm (1.12 pF at tt)
     - the DNL-yield row under the kit's 2.8 % statistic (Mismatch and the unit size), and equal
       units set the gain of 4
   * - Input samplers
     - input_sampler, units = 22: nfet_01v8_lvt 8 µm / 0.15 µm and pfet_01v8_lvt 4 µm / 0.35 µm
       a unit, the NMOS in a deep n-well
     - 22 times the 50 fF unit of the SA DAC. The bodies follow the pin while tracking and the
       PMOS is narrow, so the pin capacitance and the on-resistance stay flat with the input
       level (Input samplers)
   * - Well switches
     - well_switch, one for each pin: transmission gates of nfet_01v8_lvt 4/0.15 and
       pfet_01v8_lvt 4/0.35 to the pin on PHI1, nfet_01v8 2/0.15 to VSS and pfet_01v8 2/0.15 to
       VDD on PHI1B and PHI1
     - at ss_cold, with the sine on the pin, the p-well follows the pin within −25 to +6 mV and
       the n-well within −9 to +41 mV while tracking, and the wells come within 50 mV of their
       rails 0.8 to 2.0 ns (p-well) and 0.6 to 5.5 ns (n-well) after PHI1 falls, at least 30 ns
       before PHI2 moves the bottom plates (``signoff sim`` of a two-conversion sine deck at
       ss_cold, 2026-12-21)
   * - Well junction estimates
     - 290 fF from each p-well to VDD, 150 fF from each n-well to VSS, linear
     - estimated for the wells of 88 units; see Input samplers
   * - Feedback switch
     - sampler, units = 22, on PHI2
     - 0.1 ns with 1.1 pF, far inside the loop bandwidth
   * - REFP switch
     - pfet_01v8, 18 µm / 0.15 µm, 4 fingers
     - about 0.18 kΩ from 1.3 V, 0.2 ns with one unit
   * - REFN switch
     - nfet_01v8, 9 µm / 0.15 µm, 2 fingers
     - about 0.13 kΩ to 0.3 V
   * - VCM switch
     - sampler, units = 9
     - VCM sits at mid-supply, where both halves of the gate are needed
   * - Top-plate switch
     - nfet_01v8_lvt, 26.4 µm / 0.15 µm, 8 fingers
     - about 0.25 ns with 4.4 pF at ss, −40 C, 1.62 V, close to the SA branch; scaled only with
       the units, because its channel charge sets a gain error (see below)
   * - Output reset
     - sampler, units = 21, on PHI2B
     - holds the output within 31 mV of VCM at ss_cold against the OTA's current between amplify
       phases
   * - Code gates
     - sky130_fd_sc_hd nand2_1, nor2_1, inv_1
     - gate each reference switch with PHI2 so that no reference reaches a unit during PHI1

Unit k on the P side goes to REFP when UPk is asserted and to REFN when DNk is asserted, and the
N side does the reverse. With neither asserted both sides go to VCM.

Design failures
---------------

The top-plate switch was first a regular-Vt nfet_01v8. With its source at VCMI (0.55 V) the body
effect raises its threshold to about 0.91 V at ss, −40 C, which leaves 0.16 V of overdrive at
1.62 V instead of the 0.4 V that the architecture assumed. The switch is now an lvt device, which
keeps 0.28 V of overdrive there.

The output reset was first a sampler of 4 units. Between PHI1 falling and PHI2 rising the OTA runs
with its inputs floating and pushes its output current into the reset switch. With 4 units the
outputs moved 44 mV from VCM at tt (step bench, row hold_excursion, limit 50 mV). With 8 units
they moved 60 mV at ss_cold and 50 mV at ss_hot in the first full sign-off run. With 16 units
they moved 36 mV at ss_cold and 28 mV at ss_hot (step bench, one corner each). With the 1.1 pF
units and the OTA's second stage a third stronger (amplifier note, Re-bias for the 1.1 pF
units), 16 units left them 39.0 mV from VCM at ss_cold. The reset is now 21 units, a third more
with the output current, and the outputs move 30.8 mV at ss_cold, 30.1 mV at ss_hot, 10.3 mV at
tt and 5.6 mV at ff_cold (``signoff sim``, step at the four corners, 2026-12-21).

The wider reset loads PHI2 and PHI2B. The clkgen bench, which loads the phases with the MDAC,
gives a gap of 0.217 ns between PHI2 falling and PHI1 rising at ff_cold against the 0.2 ns row,
where the 16-unit reset with the 1.1 pF units gave 0.240 ns and the 450 fF design 0.353 ns
(``signoff sim``, clkgen, 2026-12-21, and the CI run of commit 53fe81e). clkgen's drivers were
then scaled with the switch gates (control note, Clock generator), and the gap is 0.517 ns at
ff_cold in the clean-clone CI run of commit f43ce4b.

The step bench at ff_cold showed a static gain error of +0.22 % (2.28 mV of the 3 mV residue
limit, the same 10 ns before the end of PHI2) while ss_cold showed −0.02 %. Four short runs of
the step bench at ff_cold, each with two conversions at −Vref and +Vref, found the cause:

.. list-table::
   :header-rows: 1

   * - Run (step, ff_cold, two conversions)
     - Residue error
   * - Top-plate switch 24 µm, as in the first cut
     - 2.24 mV
   * - PHI1 delayed by a further 0.7 ns behind PHI1E (300 fF added in clkgen)
     - 2.43 mV
   * - 200 Ω input source replaced by 20 Ω
     - 0.72 mV
   * - Top-plate switch 12 µm
     - 0.98 mV
   * - Top-plate switch 6 µm
     - 0.23 mV

The clock timing is not the cause. PHI1E is below 0.2 V 0.33 ns before PHI1 starts to fall at
ff_cold, and moving PHI1 later changed nothing. The cause is the channel charge of the top-plate
switch. When PHI1E falls, that charge divides between VCMI and the summing node, and the share
that the summing node keeps depends on the impedance behind the bottom plates, which is the
input source and the sampler. The sampler's on-resistance depends on the input level, so the P
and N sides keep different charge for a full-scale input, and the difference is proportional to
the input. Fast edges and the 1.98 V gate swing at ff_cold make the charge largest there.

The switch became 12 µm with the 450 fF units (26.4 µm with the 1.1 pF units, see below). That
halved its charge and still gave 131 Ω at ss, −40 C, 1.62 V. The VCMI level also follows the
supply now (see the amplifier note), which lowers the gate overdrive at 1.98 V by a further
0.19 V. With both changes the step bench gave (``signoff sim``, 2026-12-20, 100 to 140 CPU
seconds a run):

.. list-table::
   :header-rows: 1

   * - Corner
     - residue_error_mv
     - residue_error_early_mv
   * - ff_cold
     - 0.50
     - 0.50
   * - ss_cold
     - 0.43
     - 0.03
   * - ss_hot
     - 0.49
     - 0.18
   * - tt
     - 0.11
     - 0.12

The ss_cold and ss_hot figures are read 0.5 ns before PHI2 crosses half the supply. Between
20 ns and 1 ns before that crossing the residue holds still, with an error of 0.01 mV at ss_cold
and 0.15 mV at ss_hot, and in the last 0.5 ns it moves by 0.2 to 0.35 mV as the slow edges that
end PHI2 begin to act. That part of the figure moves with the measurement instant, not with the
MDAC.

The narrower switch lengthened the MDAC branch's time constant at the sampling instant to about
0.36 ns at ss_cold, against about 0.16 ns for the SA branch. At 1.9 MHz and full scale the
0.2 ns difference is worth about 2.4 mV. The aperture bench gave a branch difference of
2.52 mV at tt and 2.89 mV at ss_cold against the 15 mV row. At the crossing ff, 85 C, 1.62 V
the step bench gave 0.53 mV.

With the 1.1 pF units
---------------------

The samplers, the reference and VCM switches and the top-plate switch grew with the units, so each
time constant of the MDAC branch stays near that of the 450 fF design. The top-plate switch grew
only with the units, because its channel charge sets a gain error. The step bench with the present
MDAC and amplifier gives (``signoff sim``, step at the four corners, 2026-12-21):

.. list-table::
   :header-rows: 1

   * - Corner
     - residue_error_mv
     - residue_error_early_mv
     - hold_excursion_mv
   * - tt
     - 0.026
     - 0.022
     - 10.3
   * - ss_cold
     - 0.119
     - 0.134
     - 30.8
   * - ss_hot
     - 0.248
     - 0.292
     - 30.1
   * - ff_cold
     - 0.196
     - 0.187
     - 5.6

At ff_cold, where the switch's channel charge set its width, the residue error is 0.20 mV,
against 0.50 mV for the 450 fF design in the runs of 2026-12-20. With the 1.1 pF units and the
earlier amplifier the same bench read 0.017, 0.092, 0.243 and 0.213 mV at tt, ss_cold, ss_hot
and ff_cold (``signoff sim``, 2026-12-21).

The aperture bench gives a branch difference of 1.08 mV at tt, 0.84 mV at ss_cold, 1.13 mV at
ss_hot and 1.12 mV at ff_cold against the 15 mV row, with the SA branch's delay 0.04 to 0.07 ns
shorter than the MDAC branch's (``signoff sim``, aperture at the four corners, 2026-12-21). The
aperture delay, the mean of the two branches' delays from PHI1E falling, is 2.40 ns at tt, 2.42 ns
at ss_cold, 2.81 ns at ss_hot and 2.10 ns at ff_cold, about 1 ns longer than with the 450 fF units
(1.31 ns at tt in the CI run of commit 53fe81e). The 200 Ω source now drives about 4.9 pF in each
leg in place of about 2.2 pF, which alone adds about 0.6 ns at tt by hand (200 Ω times the added
2.7 pF). The rest was not isolated. The delay is common to both branches. With clkgen's scaled
drivers the clean-clone CI run of commit f43ce4b gives 2.39, 2.41, 2.80 and 2.09 ns, with branch
differences of 1.08, 0.82, 1.08 and 1.12 mV (README, Results).

Input samplers
--------------

Each input pin drives the bottom plates of 96 units (88 in the MDAC, 8 in the SA DAC) through
bottom-plate transmission gates behind the 200 Ω source. The stage holds the source as it was one
delay earlier, and that delay is the source resistance times the pin's capacitance plus each
switch's on-resistance times its unit. A delay that depends on the input level turns a sine into
harmonics. Only the even part of the delay over the differential swing matters, because the two
pins sit at VCM + v/2 and VCM − v/2 and their odd parts cancel. The sweep bench
(``benches/sweep.sp``) holds the tracking phase, sweeps the differential level from −1 V to +1 V
in 41 steps at both supply ends (and at 1.8 V at tt), reads the delay to the voltage held across
the MDAC units from the phase at 1.9375 MHz, and predicts the SNDR of the transistor bench's sine
(0.95 Vref, 31 cycles in 64 conversions) from that curve.

In the first design each unit was an lvt NMOS of 8 µm / 0.15 µm with its body at VSS and an lvt
PMOS of 14 µm / 0.35 µm in an n-well at VDD. The PMOS channels form between about 0.5 and 0.9 V on
the pin, which stepped one pin's capacitance from 7.85 pF at 0.3 V to 11.8 pF above 1.05 V at tt,
and the sweep predicted 57.4 dB at 1.62 V and 61.0 dB at 1.98 V at tt (sweep bench at tt,
2026-12-21, on the netlists of commit 8bc16fe). The transistor sine read 59.34 dB at 1.8 V, where
the sweep predicted 59.33 dB.

Narrowing the PMOS trades the capacitance step against the on-resistance between the halves. At
ss, −40 C, 1.62 V the lvt NMOS with its body at VSS stops conducting near 0.85 V on the pin while
the lvt PMOS is still weak, so a narrow PMOS leaves a resistance peak near 0.95 V. At ff, −40 C,
1.62 V the PMOS turns on early and strongly, so a wide PMOS leaves the capacitance step. No width
serves both. The attempts below were made in a reduced deck of the input network outside the
project (the MDAC and SA DAC schematics with their phases held, the sweep bench's AC method), at
the four corners and both supply ends; the figure is the worst predicted SNDR of the eight cases.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Worst predicted SNDR
     - Where
   * - PMOS 2, 4 and 7 µm a unit, bodies at the rails
     - 61.4, 66.0, 61.3 dB
     - ss_cold at 1.62 V; ss_cold and ff_cold at 1.62 V; ff_cold at 1.62 V
   * - NMOS 12, 16 and 24 µm with PMOS 3 to 6 µm
     - 65.7 dB at best
     - ss_cold or ff_cold at 1.62 V
   * - Regular-Vt PMOS, 2 to 8 µm / 0.15 µm
     - 40 to 43 dB
     - ss_cold at 1.62 V, where neither half conducts between 0.85 and 1.1 V
   * - NMOS 0.25 and 0.5 µm long, width scaled
     - 61.5 dB at best
     - ss_cold and ff_cold at 1.62 V
   * - PMOS n-well at a fixed 1.3 V, or following the pin
     - 65.4 and 65.7 dB at best
     - ff_cold and ss_cold at 1.62 V
   * - NMOS in a deep n-well with its p-well on the pin, n-well at VDD
     - 67.8 dB
     - ss_cold at 1.62 V
   * - Both wells on the pin, NMOS 8 µm, PMOS 4 µm
     - 72.8 dB
     - ss_cold at 1.62 V

With both bodies on the pin neither half has body effect, so the lvt NMOS conducts higher into
the range and the lvt PMOS turns on lower, and the resistance peak between them is gone. At
ss, −40 C, 1.62 V the delay's spread over the sine's range fell from 0.133 ns with the bodies at
the rails (reduced deck) to 0.070 ns (sweep bench at ss_cold, 2026-12-21).
The PMOS is needed only for the top of the range, so it stays at 4 µm, 0.29 of its old width,
and its capacitance step is small. The wells can't stay on the pin while the stage holds: the
bottom plates then go to REFP, REFN, VCM or the amplifier's output while the pin keeps moving, and
a p-well on a pin at 1.3 V would forward-bias the junction of a bottom plate at 0.3 V. Each pin's
well_switch therefore ties the p-well and the n-well to the pin while PHI1 is high and to VSS and
VDD while it is low. The bottom-plate charge no longer counts once PHI1E has opened the top
plates, so the wells' swing at PHI1 falling moves no sampled charge.

The wells add their junction capacitance to the pin. It is estimated at 290 fF for each p-well
(about 800 µm² and 120 µm against the deep n-well) and 150 fF for each n-well, and drawn as linear
capacitors on the well nodes. The kit's well diodes at −40 C void the sweep's operating point at
some levels (ngspice reports a failed operating point at ss_cold), so the estimates are linear.
In the reduced deck, where the kit's diodes converged, they moved the eight predictions by −2.3 to
+1.6 dB against the linear estimates, and the worst of them from 72.5 to 71.6 dB. The MDAC is drawn later, and its extraction will replace these estimates.

The SA branch's samplers take the same sizes, lvt 8 µm / 0.15 µm and 4 µm / 0.35 µm a unit, with
their bodies at VSS and VDD. The SA branch's delay error is common to its decisions only, and
redundancy absorbs decision errors below Vref/8, so it needs no switched wells. Its 8 units carry
a twelfth of the pin's capacitance, and the sweep counts them. The drawn SA core was changed
accordingly (the PMOS fingers of its input samplers are 2 µm in place of 7 µm), and it stays
clean in DRC and matched in LVS.

Mismatch and the unit size
--------------------------

The mismatch bench (``benches/mismatch.sp``) converts −Vref, +Vref, −Vref/2, +Vref/2, −Vref/4
and +Vref/4 after reset, with mismatch in every device. At ±Vref every unit goes to the same
reference, so the residue error there splits into the offset (the mean of the two errors) and
the gain part (half their difference). At ±Vref/2 and ±Vref/4 the code is ±2 and ±1 and the
ideal residue is 0, so the error less the offset shows the capacitor ratios. Ten samples at tt
with the 1.1 pF units (clean-clone CI run of commit f43ce4b, 41 to 56 s a sample) give:

======  ========  ========  ========  ========  ========  ========  ========
Sample  Residue   Offset    Gain      +Vref/2   −Vref/2   +Vref/4   −Vref/4
        (mV)      (mV)      part(mV)  (mV)      (mV)      (mV)      (mV)
======  ========  ========  ========  ========  ========  ========  ========
1       4.46      4.42      0.039     −0.19     0.20      −0.03     0.05
2       6.06      6.02      0.040     0.03      0.01      0.04      −0.01
3       13.49     −13.45    0.046     −0.01     0.02      0.24      −0.25
4       5.49      5.42      0.075     −0.09     0.10      −0.03     0.03
5       0.41      0.37      0.038     −0.13     0.13      −0.06     0.06
6       27.97     −27.92    0.049     −0.08     0.07      0.07      −0.09
7       1.10      1.04      0.060     −0.08     0.11      −0.12     0.15
8       11.39     −11.35    0.039     0.07      −0.06     0.11      −0.11
9       2.77      2.72      0.056     0.09      −0.08     −0.06     0.06
10      9.79      9.74      0.056     0.28      −0.24     0.16      −0.13
======  ========  ========  ========  ========  ========  ========  ========

The gain part is at most 0.075 mV against the 3 mV row. The offset is the amplifier's input
offset times 1/β, about 4.1, and is the same for every code, so the back end sees it as an offset
of the whole converter. The ratio errors are odd in the input (the same units go to opposite
references for opposite inputs), and they reach 0.28 mV. With the 450 fF units the same seeds gave
ratio errors up to 0.64 mV and gain parts up to 0.15 mV (``signoff sim`` with ``--samples 10``,
2026-12-20).

Those statistics are not the ones the plan used. The kit's reference model of cap_mim_m3_1
gives a mismatch σ of 2.8 % divided by the square root of the area in µm², 0.19 % for a 500 fF
unit. The continuous models that every bench simulates give 0.47 % divided by the same root,
0.032 % for a 500 fF unit and 0.020 % for a 1.1 pF unit, so the samples above see a sixth of
the spread that the reference model gives. Each unit's
residue jump has an error of about Vref times the unit σ, and one LSB at 10 bits is 7.8 mV at
the residue. A draw of the six jumps, each unit's error appearing at two thresholds, gives:

==========================  ==========  ==============  ============================
Unit                        Unit σ      DNL σ (LSB)     Draws with \|DNL\| < 0.5 LSB
==========================  ==========  ==============  ============================
500 fF, 2.8 % statistic     0.19 %      0.24            90 %
1 pF, 2.8 % statistic       0.13 %      0.17            99.0 %
1.1 pF, 2.8 % statistic     0.13 %      0.16            99.4 %
500 fF, 0.47 % statistic    0.032 %     0.04            100 %
==========================  ==========  ==============  ============================

Under the statistic that the simulations draw from, even 500 fF meets the 99 % DNL-yield row with
a wide margin, and the ratio errors measured with those units (at most 0.64 mV, 0.08 LSB) agree
with it.
The design holds the row under the reference model's 2.8 %, which needs units of 1.1 pF, so the
units are now 23.5 µm square. The samplers and switches were scaled with them (Devices), and the
amplify-phase load grew from about 1.35 to 1.84 pF. With the second stage of the 450 fF design
the amplify loop then had 69.3° at ff_cold against its 70° design margin, so the second stage
was re-biased for the heavier load (amplifier note, Re-bias for the 1.1 pF units). The model bench
of the clean-clone CI run of commit f43ce4b gives a DNL yield of 99.4 to 99.6 % under the 2.8 %
statistic and 100 % under the 0.47 % statistic at every corner (model note, DNL yield).
