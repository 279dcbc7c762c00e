Error budget of the decisions
=============================

Each of the SA sub-ADC's three decisions may land up to Vref/8 (125 mV referred to the input)
from its ideal threshold before the residue leaves ±Vref, and the back end corrects every code
inside that margin. The margin is shared among the errors that move a decision, as the
gangsample-frontend architecture (Budgets) sets out. The table puts each share beside the figure
measured for it and the run that made the figure. Shares and figures are referred to the input,
and a random contribution is taken at 3σ.

.. list-table:: Decision error against Vref/8
   :header-rows: 1
   :widths: 24 10 26 40

   * - Contribution
     - Share
     - Measured, worst corner
     - Run
   * - Comparator offset, 3σ
     - 45 mV
     - 20.7 mV (σ 6.91 mV, ss_hot)
     - offset bench, extracted SA core, 30 samples at ss_cold and ss_hot, clean-clone CI run of
       commit f43ce4b
   * - Difference of the two sampled values
     - 15 mV
     - 1.12 mV (ff_cold), 0.82 to 1.08 mV at the other corners
     - aperture bench, 1.9 MHz full-scale sine, same CI run
   * - DAC settling at each decision
     - 15 mV
     - 4.9 mV (ss_hot), 0.5 mV or less at the other corners and with the fast corner's logic
       delays
     - conversion bench, every corner and at ff_cold with the fast logic delays, clean-clone CI run
       of commit 86204da (``unsettled_decisions`` 0); the largest distance from the final value
       was read from the run's raw files with the bench's own measurement
   * - Comparator noise and kickback, 3σ
     - 10 mV
     - 2.47 mV (ff_cold)
     - noise and kickback benches, commit 8bddf29 (Noise and kickback)
   * - SA DAC capacitor mismatch, 3σ
     - 3 mV
     - 4.0 mV, or 0.67 mV (hand estimate)
     - 20,000 random draws of the 16 units of 50 fF with the kit's reference statistic (2.8 % over
       the root of the area in µm²), or with the statistic that the simulations draw (0.47 %),
       worst threshold (±Vref/8)
   * - Reserve
     - 37 mV
     - 91.8 mV left
     - 125 mV less the measured figures above, with 4.0 mV for mismatch
   * - Total
     - 125 mV
     -
     -

The figures are added as if every error took its worst value together, so the margin left is a
lower bound. The ramp bench, which sees all of them at once without mismatch, finds every decision
on the right side of the levels 15 mV either side of each threshold at every corner
(``threshold_error_mv`` 30, the step across a threshold, in the same CI run).

The offset samples draw the SA DAC's units as well, so the offset figure already holds the
capacitor mismatch under the statistic that the simulations draw. The mismatch line matters only if
the reference statistic is the right one. Under it, the threshold at ±Vref/8 has a 3σ of 4.0 mV,
which is 1 mV over its share and is taken from the reserve.

The conversion bench counts a decision as unsettled when its top-plate difference, referred to the
input, lies more than Vref/64 from its final value at the comparator clock, and no decision at any
corner did. The largest such distance is 4.9 mV at ss_hot, where the DAC has 2.07 ns from its last
bit to the comparator clock. It has 2.02 ns at tt (0.37 mV), 2.38 ns at ff_cold (0.50 mV) and
3.47 ns at ss_cold (0.12 mV). sa_delay sets that time, and its mirrors trade it against the
conversion time at ss_cold (SA branch note, Delaying the request).

The aperture bench reads the SA branch's sample on the top plates where the first comparator
clock leaves 5 % of the supply. Read at the clock's 50 % crossing, as it was until commit
f43ce4b, the sample holds part of the comparator's kickback, which had begun. That reading gave
7.14 mV at ff_cold in the CI run of commit 53fe81e and 2.01 mV for the same design in another
clean-clone run, because the figure then depends on where the solver's time points fall on a
fast edge. With the 1.1 pF units at ff_cold (``signoff sim``, aperture, 2026-12-21) it reads
1.96 mV at the 50 % crossing and 1.13 mV at the start of the rise, and in one conversion the
top-plate difference moves by 2.6 mV between the two instants while it moves by less than
0.01 mV in the 0.5 ns before the clock starts.

The noise and kickback figure adds three parts at the corner where their sum is largest: 3σ of the
decision path's noise (the comparator's estimated noise and the SA DAC's sampled kT/C), the
kickback at the decision, and the kickback left from the previous decision.

.. list-table:: Comparator noise and kickback by corner (mV)
   :header-rows: 1

   * - Corner
     - 3σ noise
     - Kickback at the decision
     - Kickback left
     - Sum
   * - tt
     - 0.60
     - 1.39
     - 0.056
     - 2.05
   * - ss_cold
     - 0.49
     - 0.74
     - 0.05
     - 1.28
   * - ss_hot
     - 0.64
     - 0.89
     - 0.05
     - 1.59
   * - ff_cold
     - 0.54
     - 1.87
     - 0.058
     - 2.47

The noise figures are estimates from ``.noise``, because ngspice has no periodic noise analysis and
its devices are silent in a transient (Noise and kickback).

Residue offset
--------------

The stage's residue carries the amplifier's input offset times 1/β, about 4.1, the same for every
code. The back end built from copies of this stage sees it as an input offset of the following
stage, so it moves every decision of that stage by the same amount and comes out of that stage's
Vref/8 margin. The OTA's input pair is lvt PMOS, whose threshold mismatch in the kit's
statistics is 10.89 mV·µm against 5.86 mV·µm for the regular-Vt PMOS, and the model takes an
input offset σ of 2.57 mV from it.

.. list-table:: Residue offset, 10 mismatch samples at tt (mismatch bench, clean-clone CI run of commit f43ce4b)
   :header-rows: 1

   * - Figure
     - Value
   * - Offsets of the ten samples
     - +4.42, +6.02, −13.45, +5.42, +0.37, −27.92, +1.04, −11.35, +2.72 and +9.74 mV
   * - Mean and standard deviation of the samples
     - −2.3 mV and 11.7 mV
   * - σ from the model's input offset (2.57 mV over β = 0.243)
     - 10.6 mV
   * - 3σ, with the samples' standard deviation
     - 35 mV
   * - Share of a following stage's Vref/8 margin at 3σ
     - 28 %
   * - Largest sample
     - 27.9 mV, 22 % of that margin

In a following stage of this design the offset adds to the measured decision errors of the table
above (33.2 mV in all, with 4.0 mV for mismatch), which leaves about 57 mV of its 125 mV at 3σ of
this stage's offset. Against the shares of the budget it would take all but 2 mV of the 37 mV
reserve, so the following stage's reserve is where it is taken from. The ten samples are too few
to set a tail beyond 3σ. Storing the offset on the summing nodes in PHI1 would remove it and is a
later mode.

Planted threshold fault
-----------------------

The ramp's threshold row must catch a threshold that has moved by more than Vref/8. The planted
fault ``tests/faults/threshold_unit.patch`` draws the P-side bit-0 unit of the SA DAC 7.85 µm
square in place of 4.85 µm. On the ramp at tt the thresholds at ±5Vref/8 then lie 100 to 150 mV
nearer zero, those at ±Vref/8 52.5 to 100 mV nearer zero, and those at ±3Vref/8 52.5 to 100 mV
further from zero. The bounds are the levels of the previous staircase on either side of each
moved threshold. You run it with::

    make fault-threshold

The target copies the project's tracked files into ``build/fault-threshold``, applies the patch,
builds the netlists and the co-simulation library, and runs the ramp at tt on two cores. The patch
changes the schematic, and the stage simulates the extracted SA core wherever a layout exists, so
the ramp runs with ``--schematic``. The target fails unless the row ramp_thresholds is missed.
The ramp takes about 6 CPU-minutes (10 s a conversion on a loaded machine), and the fault is run
outside CI.

.. list-table:: Runs of ``make fault-threshold``, 2026-12-21
   :header-rows: 1

   * - Segment
     - Current staircase, commit ab6440f
     - Previous staircase, commit f1bd935
   * - 0
     - 205 mV
     - 150 mV
   * - 1
     - 205 mV
     - 100 mV
   * - 2
     - 205 mV
     - 100 mV
   * - 3
     - 205 mV
     - 150 mV
   * - Wall time
     - 3.4 minutes
     - 7.7 minutes
   * - Analysis time, four runs
     - 346 s
     - 875 s

Every segment of the current staircase misses the 125 mV limit, so the fault is caught. Each moved
threshold has passed the outer level of its group, 45 mV from its place, so each reads that level's
45 mV and its step of 160 mV to the next group (Stage integration, Ramp staircase). The codes go
from −3 straight to −1 between the levels −0.58 and −0.42 V, and from +1 straight to +3 between
0.42 and 0.58 V. The previous staircase caught the fault in segments 0 and 3 on the thresholds at
±5Vref/8, while segments 1 and 2 read 100 mV, the ±3Vref/8 and ±Vref/8 thresholds having moved by
less than Vref/8.
