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
       commit 53fe81e
   * - Difference of the two sampled values
     - 15 mV
     - 7.14 mV (ff_cold), 0.52 to 0.83 mV at the other corners
     - aperture bench, 1.9 MHz full-scale sine, same CI run
   * - DAC settling at each decision
     - 15 mV
     - 6.4 mV (ff_cold), 1.2 mV at ss_hot
     - conversion bench, every corner, same CI run (``unsettled_decisions`` 0); the largest
       distance from the final value was read from the raw files of the same netlist's runs of
       2026-12-21 (control note, Co-simulation)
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
     - 84.3 mV left
     - 125 mV less the measured figures above, with 4.0 mV for mismatch
   * - Total
     - 125 mV
     -
     -

The figures are added as if every error took its worst value together, so the margin left is a
lower bound. The ramp bench, which sees all of them at once without mismatch, finds every decision
within its 15 mV step of the ideal threshold at every corner (``threshold_error_mv`` 15 in the same
CI run).

The offset samples draw the SA DAC's units as well, so the offset figure already holds the
capacitor mismatch under the statistic that the simulations draw. The mismatch line matters only if
the reference statistic is the right one. Under it, the threshold at ±Vref/8 has a 3σ of 4.0 mV,
which is 1 mV over its share and is taken from the reserve.

The conversion bench counts a decision as unsettled when its top-plate difference, referred to the
input, lies more than Vref/64 from its final value at the comparator clock, and no decision at any
corner did. The largest such distance is 6.4 mV at ff_cold, where the bridges carry the slow
corners' logic delays, and 4.1 mV there with the fast corner's.

The branch difference at ff_cold grew from 1.0 mV to 7.1 mV when the bridges took the routed
logic's delays, which read the SA branch's sample about 1.5 ns later after the sampling edge. With
the fast corner's logic delays, which belong with ff_cold, it reads 0.99 mV (``signoff sim`` of
2026-12-21 with ``--at logic_fast=1``). The drift behind it is not yet explained, and it still fits
its 15 mV share.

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
