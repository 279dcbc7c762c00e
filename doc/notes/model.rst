Stage model
===========

The stage model is the stage written as its equations in Python (numpy and scipy), one class a
block, in ``gangsample/blocks.py``. ``gangsample/model.py`` joins the blocks into a stage with an
ideal 8-bit back end and computes the records that are too long for transistors: the ENOB of a
1.9 MHz sine and the DNL of 1000 mismatch draws. Every parameter comes from block runs that the
bench itself makes at the row's corner, so a change to a schematic or to the layout reaches the
model on the next run. Three command benches hold the model:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Figures
   * - model
     - the block decks (about 35 s of ngspice a corner) and the model (about 22 s)
     - every parameter, ``enob_bits``, ``dnl_yield_pct`` and the yield under the kit's simulated
       MIM statistic
   * - agreement
     - the block decks and a transistor ramp of 20 conversions in two segments side by side
       (about 3 CPU minutes at tt)
     - every parameter, ``residue_difference_mv``
   * - sine
     - the block decks and a transistor sine of 64 conversions in four segments side by side
       (about 24 CPU minutes at tt)
     - every parameter, the transistor sine's figures, ``prediction_difference_db`` and
       ``model_difference_db``

You run them one corner at a time while you work::

    signoff sim signoff/gangsample.toml model --corner ss_cold
    signoff sim signoff/gangsample.toml agreement --corner tt

Both run up to four ngspice processes side by side. Set ``MODEL_JOBS`` to fewer on a shared
machine.

Blocks
------

Sampler (``Sampler``)
   Both branches hold the source as it was a delay before PHI1E falls. The SA branch takes
   Vin(t − τa − Δτ/2) and the MDAC branch Vin(t − τa + Δτ/2), where τa is the aperture delay and
   Δτ the branch difference. The MDAC sample carries kT/C noise of √(2kT/C) differential, where C
   is one side's four units and its summing-node parasitic.

SA sub-ADC (``SaAdc``)
   Each side holds bit groups of 4, 2 and 1 units and one termination unit at VCM. For a DAC code
   with bit signs s\ :sub:`k` = ±1 the comparator flips where

   Vin = Vref · Σ\ :sub:`side` a·Σ C\ :sub:`k` s\ :sub:`k` / Σ\ :sub:`side` a·C\ :sub:`total` + Vos,
   with a = 1/(C\ :sub:`total` + C\ :sub:`top`),

   which puts the seven reachable thresholds at −5/8 to +7/8 of Vref when the units are equal.
   The search starts at code 4 (threshold +Vref/8), keeps or clears each bit and sets the next.
   Gaussian noise is added to the input at each decision. D is the final code less 3, at most +3.

MDAC (``Mdac``)
   For each side, with sampling units C\ :sub:`s,k`, feedback unit C\ :sub:`f` and summing-node
   parasitic C\ :sub:`p`,

   β = C\ :sub:`f` / (Σ C\ :sub:`s,k` + C\ :sub:`f` + C\ :sub:`p`)

   V\ :sub:`res` = [(1 + Σ C\ :sub:`s,k`/C\ :sub:`f`)·Vin − Vref·Σ u\ :sub:`k`\ (D)·C\ :sub:`s,k`/C\ :sub:`f` + Vos,ota/β] / (1 + 1/(A0·β)) · (1 − ε)

   where u\ :sub:`k`\ (D) is sign(D) for units 1 to \|D\| and 0 for the others, and the residue is
   the mean of the two sides. ε is the part of a step left after the amplify time in a loop of two
   poles whose DC gain is A0·β and whose crossover and phase margin are those of the loop run.
   The poles are solved from the crossover and the margin, and the step response is taken in
   closed form. A margin of 90° or more (the nulling zero lies beyond the second pole, as at
   ss_cold) is settled as a single pole at the crossover.

Back end and correction (``BackEnd``, ``correct``)
   An ideal 8-bit quantizer over ±Vref gives a code b from −128 to 127, and the output is
   128·D + b + 512, from 0 to 1023. With exact blocks this is an ideal 10-bit quantizer, which a
   test checks code by code.

Parameters
----------

``gangsample/blockruns.py`` writes four decks into the run folder from the templates in
``benches/model/``, each behind the corner's ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, runs them
side by side and stops with an error when a run fails or a figure is missing. The kit cells that a
deck instances and the netlist lacks (the control logic's output buffers) are copied from
``build/layout/kit_cells.spice``, the kit cells extracted from their layouts that the sign-off
benches also simulate.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - MIM units
     - capacitors deck: every MDAC and SA DAC unit of the netlist, drawn alone as its instance line
       gives it and read from its current at 1 MHz. The MDAC units are the four on each summing
       node, the feedback unit being the one named with an f. The SA units are the eight on each
       top plate, grouped 4, 2, 1, 1 by their bottom plates.
   * - β and summing-node parasitic
     - loop deck: the feedback factor (SUMP − SUMN)/(OUTP − OUTN) of the voltage injection at the
       loop's crossover, where the capacitors alone set it. C\ :sub:`p` = C\ :sub:`f`/β − 4 units.
   * - A0, crossover, phase margin
     - loop deck: the amplify loop held in PHI2 and broken by Tian's method, closed at its own
       operating point as in the stability bench. A0 is the loop gain over the feedback factor at
       100 Hz, both from the same run, so the 1 MΩ ties of the held charge cancel out of it. A
       low-frequency phase beyond ±20° stops the bench.
   * - aperture delay, branch difference, SA attenuation, residue offset, amplify time
     - timing deck: bias, clkgen, SA core, MDAC, OTA and CMFB with fixed codes (SA code 4, D = 0)
       and DONE from a source at 40 ns, the conversion-time limit. The input through 200 Ω is held
       at +0.2 V and −0.2 V in two cycles, which give each branch's gain and offset, and ramps at
       11.94 V/µs (the largest slope of a full-scale 1.9 MHz sine) through the fourth sampling
       edge. Each branch's delay is the time from the source value its sample stands for to PHI1E
       falling. The SA branch is read on the top plates 20 ns after PHI1E falls, the MDAC branch
       where a following stage samples the residue, and the amplify time runs from PHI2 rising to
       that instant.
   * - comparator and OTA offset sigma
     - the kit's device data: the threshold mismatch coefficient of the lvt PMOS
       (``sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt``, 10.89 mV·µm) read from the model files of the
       header, over the root of W·L·mult of each input device found in the netlist. The comparator
       pair is found by its gates on TOPP and TOPN of the drawn SA core and referred to the input
       through the SA attenuation. Only the input pairs are counted.
   * - comparator noise
     - 3.33 mV rms at the input, its budget of 10 mV 3σ, because ngspice devices are silent in
       transient and no noise run of the comparator exists

Figures of the model bench at each corner (clean-clone CI run of commit f43ce4b, schematic MDAC,
OTA, CMFB, bias and clkgen with the extracted SA core):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - MDAC unit (fF)
     - 1118.6
     - 1257.3
     - 1257.3
     - 987.6
   * - SA unit (fF)
     - 50.0
     - 57.9
     - 57.9
     - 42.8
   * - β
     - 0.2430
     - 0.2445
     - 0.2432
     - 0.2429
   * - summing-node parasitic (fF)
     - 129
     - 113
     - 140
     - 115
   * - OTA DC gain (dB)
     - 89.7
     - 89.0
     - 83.7
     - 93.4
   * - crossover (MHz)
     - 31.2
     - 31.6
     - 23.3
     - 42.7
   * - phase margin (°)
     - 84.3
     - 94.8
     - 88.5
     - 79.0
   * - amplify time (ns)
     - 85.7
     - 85.7
     - 85.5
     - 85.9
   * - settling error (ppm)
     - 6·10\ :sup:`−3`
     - 4·10\ :sup:`−2`
     - 2.68
     - 1·10\ :sup:`−8`
   * - aperture delay (ns)
     - 2.503
     - 2.348
     - 2.912
     - 2.340
   * - branch difference, SA less MDAC (ns)
     - −0.054
     - −0.027
     - −0.071
     - −0.038
   * - SA attenuation
     - 0.882
     - 0.894
     - 0.895
     - 0.867
   * - residue offset (mV)
     - 0.069
     - 0.047
     - 0.175
     - 0.030
   * - comparator offset σ (mV)
     - 5.58
     - 5.50
     - 5.50
     - 5.67
   * - OTA offset σ (mV)
     - 2.57
     - 2.57
     - 2.57
     - 2.57
   * - sampling noise (µV rms)
     - 42.4
     - 35.4
     - 43.7
     - 39.8

The aperture delays agree with the aperture bench of the same CI run (2.39, 2.41, 2.80 and
2.09 ns at tt, ss_cold, ss_hot and ff_cold), which fits a sine over 16 conversions of the whole
stage, within 0.25 ns, and the branch differences within 0.012 ns. The comparator offset σ from the
kit's data for the input pair alone lies 1.0 to 1.4 mV below the 6.60 to 6.91 mV that the offset
bench draws from 30 samples at the slow corners, because the rest of the comparator and the DAC
are not counted.

ENOB
----

The sine has 1945 cycles in 4096 samples at 4 MS/s (1.8994 MHz) at −0.5 dBFS. The sampling noise
and the comparator noise are drawn from a fixed seed. The SINAD is the power of the sine's bin over
that of every other bin but DC, and ENOB = (SINAD − 1.76 dB)/6.02 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - ENOB (bits)
     - SINAD (dB)
   * - tt
     - 9.915
     - 61.45
   * - ss_cold
     - 9.919
     - 61.47
   * - ss_hot
     - 9.906
     - 61.40
   * - ff_cold
     - 9.918
     - 61.47

The same sine through the model with ideal blocks and no noise reads 9.91 bits, so at these
parameters the stage's ENOB is set by the 10-bit quantization, and the stretch row's 9.3 bits is
met at ss_cold and ss_hot. The OTA's noise in the amplify phase and
clock jitter are not modelled.

DNL yield
---------

Each draw scales every MDAC and SA DAC unit by 1 + σ·N(0, 1), with σ the MIM statistic over the
root of the unit's drawn area (552.25 µm² and 23.5 µm²), and adds a comparator and an OTA offset
drawn with the σ above. A static ramp over ±1.02 Vref with 32 points to an LSB then gives the DNL
of codes 1 to 1022 from their counts over the mean count, so a DNL is read to 1/32 LSB. A draw
passes when every one of these codes occurs and every \|DNL\| is below 0.5 LSB. The draws come
from fixed seeds, so every corner draws the same units.

The kit holds two statistics for cap_mim_m3_1. Its reference model gives a σ of 2.8 % over the
root of the area in µm², and that is ``dnl_yield_pct``. The continuous models that every ngspice
run here uses give 0.47 % over the same root, and that is
``dnl_yield_simulated_statistic_pct``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Yield, 2.8 % (%)
     - Median worst DNL (LSB)
     - Yield, 0.47 % (%)
     - Median worst DNL (LSB)
   * - tt
     - 99.5
     - 0.187
     - 100
     - 0.031
   * - ss_cold
     - 99.6
     - 0.187
     - 100
     - 0.031
   * - ss_hot
     - 99.4
     - 0.187
     - 100
     - 0.063
   * - ff_cold
     - 99.6
     - 0.187
     - 100
     - 0.031

Under the reference statistic the 1.1 pF units meet the 99 % stretch row at every corner, as the
hand estimate in MDAC, Mismatch and the unit size foresaw (99.4 %). Each residue jump is
Vref·C\ :sub:`s,k`/C\ :sub:`f`, so its error has a σ of about √2 times the unit's, 0.17 %, or
0.21 LSB of the 10-bit output, at six thresholds. The 450 fF units (220.5 µm²) gave 0.27 %,
0.34 LSB and a yield of 91.7 to 92.1 % (clean-clone CI run of commit 53fe81e). The comparator and OTA offsets do not enter the DNL, since redundancy absorbs the
first and the second shifts every code alike.

Agreement with the transistors
------------------------------

The agreement bench converts 20 levels evenly spaced over ±0.95 Vref (100 mV apart) on the whole
stage, in two segments of ten. Every level lies 25 mV from a threshold, two to four levels a code.
Each segment starts after reset with two lead-in conversions, which are not judged: the two levels
below the ramp (−0.98 and −0.965 Vref) for the first segment, and the last two levels of the first
segment for the second. The measurement reads each conversion as the stage benches do, and the
model computes the residue at the same input and the transistors' code. The figure is the largest
difference.

In the clean-clone CI run of commit f43ce4b the largest difference at tt is 0.155 mV, against the
1.5 mV row, and every one of the 20 codes equals the model's. Each segment took 93 to 95 s of
ngspice analysis. The earlier ramp of 32 levels in four segments read 0.193 mV at tt on the same
circuit, and the shorter one 0.184 mV (``signoff sim``, 2026-12-21).

Delay against the input level
-----------------------------

The sampled delay of the input network moves with the input level, because the pins' capacitance
behind the 200 Ω source does, and a delay that is even in the level puts a third harmonic on a
sine. The block runs therefore include a fourth deck, ``benches/model/sweep.sp``. It holds the
whole stage with CLK high and RSTN low, so that PHI1 and PHI1E stay high, and runs one AC point at
1.9375 MHz at each of 41 differential levels from −1 V to +1 V, at the corner's own supply only.
Each level writes a ``sweep supply`` line into ``sweep.txt`` as the sweep bench does, and
``gangsample.sampling.parse`` reads them. A missing ``sweep.txt``, one that holds no curve at the
corner's supply, or a line that does not parse stops the bench.

The sampler keeps the timing deck's aperture delay and adds the curve's change from its value at
zero. A sample taken where the source stands at x is held from τa + δ(x) − δ(0) before PHI1E
falls, with ±Δτ/2 on each branch as before, where δ is the curve (a cubic spline through its 41
points). The timing deck's ramp crosses zero at its sampling edge, so its delay is the one at zero,
and it also holds the time from PHI1E falling to the instant at which the switches open, which the
AC sweep leaves out because it holds them closed. Taking the timing deck's delay as the curve's
mean over ±0.95 V instead would shift every sample by δ(0) less that mean (0.16 ns at tt on the
network of commit f8f9545), which moves no SNDR but puts 1.35 mV rms between the model's record
and the transistors'. The DNL draws take their inputs directly and do not see the delay.

The model bench prints ``sweep_mean_delay_ns``, ``sweep_delay_spread_ns`` (the spread over
±0.95 V) and ``predicted_sndr_db``, the SNDR that the sweep predicts for the transistor sine at the
corner's supply. The ENOB record carries the delay term.

The ``sine`` bench runs the block decks beside the transistor sine (``benches/model/sine.sp``, 31
cycles in 64 conversions at 4 MS/s, 0.95 Vref) and compares three SNDRs of the record
(D·Vref + residue)/4:

.. list-table::
   :header-rows: 1

   * - Figure
     - Record
   * - ``sndr_db``
     - the transistor conversions
   * - ``predicted_sndr_db``
     - the sweep's delay curve at the corner's supply, on an ideal sine of 4096 points
   * - ``model_sndr_db``
     - the model stage converting the run's source (a sine fitted to it) at the transistor
       conversions' PHI1E falls, with no back end and no noise, because the transient is noiseless
   * - ``prediction_difference_db``, ``model_difference_db``
     - \|predicted − transistor\| and \|model − transistor\|

You run it one corner at a time::

    signoff sim signoff/gangsample.toml sine --corner tt

Figures of the sine bench at tt (``signoff sim``, 2026-12-21) on a copy of the tree with the input
network of commit f8f9545. That run took the curve about its mean, so the model's figures are
its raw file and parameters read again through the present code, which takes the curve from zero:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - ``sndr_db``, transistors
     - 59.26 dB
   * - ``hd3_dbc``, transistors
     - −60.34 dBc
   * - ``fitted_delay_ns``, transistors
     - 2.390 ns
   * - ``predicted_sndr_db``
     - 59.33 dB
   * - ``prediction_difference_db``
     - 0.075 dB
   * - ``model_sndr_db``
     - 59.26 dB
   * - ``model_difference_db``
     - 0.001 dB
   * - ``record_difference_rms_mv``
     - 0.21 mV

The transistor sine took 907 s of ngspice analysis, and the block decks ran beside it. On that
network the delay term takes the model's ENOB at tt from 9.915 to 9.237 bits, below the stretch
row's 9.3 bits, because the curve spans 0.26 ns over ±0.95 V.

With the present input samplers the curve spans 0.029 ns at tt, and the sine runs in four
segments with a tighter tolerance (stage note, Sine). ``make sine-corners`` at commit 39af266
gives model SNDRs within 0.27 dB of the transistors at the four corners and at the other supply
end of both cold corners.

Planted fault
-------------

``tests/faults/feedback_unit_by_area.patch`` draws both MDAC feedback units 25 µm square, a
rounded size, while the sampling units keep 23.5 µm. Each feedback unit then has 13 % more area
than a sampling unit. At ±Vref every unit goes to the same reference, so the full-scale residue
stays exact and the step bench can't see the fault. Away from full scale the residue is off by
(e/(1 + e))·(D − 3·Vin/Vref)·Vref for a feedback unit e larger, 46 mV at the stage bench's
+0.2 Vref, so the fault entry names the row ``function_typical``, whose stage bench at tt allows
10 mV. The model reads the larger unit from the netlist. With the patch applied to a copy, the
model bench at ss_cold gives (``signoff sim``, 2026-12-21; the design column is the clean-clone CI
run of commit f43ce4b):

.. list-table::
   :header-rows: 1

   * - Figure
     - Design
     - With the fault
   * - mdac_feedback_unit_ff
     - 1257.3
     - 1421.2
   * - enob_bits
     - 9.919
     - 5.890
   * - nominal_missing_codes
     - 0
     - 82
   * - dnl_yield_pct
     - 99.6
     - 0

In the fault run of that CI run the patched copy's stage bench at tt reads 5 failures, with
residue errors of −40.5 mV at −0.55 Vref and +46.3 mV at +0.2 Vref, so the row fails as it should.
With the 450 fF units the same slip (15.81 µm against 14.85 µm) gave 5.88 bits, 84 missing codes
and 5 failures.

With the 450 fF units, a feedback unit only 2 % larger (15 µm square) moved the model as clearly, to 8.32 bits and 8
missing codes at ss_cold, but no binding row saw it. The residue then moved by at most 8 mV at
the stage bench's levels, inside its 10 mV, and the ENOB row is a stretch row, which a fault run
does not judge.
