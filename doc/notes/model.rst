Stage model
===========

The stage model is the stage written as its equations in Python (numpy and scipy), one class a
block, in ``gangsample/blocks.py``. ``gangsample/model.py`` joins the blocks into a stage with an
ideal 8-bit back end and computes the records that are too long for transistors: the ENOB of a
1.9 MHz sine and the DNL of 1000 mismatch draws. Every parameter comes from block runs that the
bench itself makes at the row's corner, so a change to a schematic or to the layout reaches the
model on the next run. Two command benches hold the model:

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
     - the block decks and a transistor ramp of 32 conversions in four segments side by side
       (about 10 CPU minutes at tt)
     - every parameter, ``residue_difference_mv``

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

``gangsample/blockruns.py`` writes three decks into the run folder from the templates in
``benches/model/``, each behind the corner's ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, runs them
side by side and stops with an error when a run fails or a figure is missing. The kit cells that a
deck instances and the netlist lacks (the control logic's output buffers) are copied from the kit's
cell library.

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

Figures of the model bench at each corner (runs of 2026-12-21, ``signoff sim``, schematic MDAC,
OTA, CMFB, bias and clkgen with the extracted SA core):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - MDAC unit (fF)
     - 450.0
     - 508.1
     - 508.1
     - 395.4
   * - SA unit (fF)
     - 50.0
     - 57.9
     - 57.9
     - 42.8
   * - β
     - 0.2344
     - 0.2374
     - 0.2350
     - 0.2341
   * - summing-node parasitic (fF)
     - 120
     - 107
     - 130
     - 107
   * - OTA DC gain (dB)
     - 89.6
     - 88.6
     - 83.6
     - 93.3
   * - crossover (MHz)
     - 38.0
     - 38.8
     - 28.2
     - 51.8
   * - phase margin (°)
     - 83.5
     - 94.6
     - 88.3
     - 77.7
   * - amplify time (ns)
     - 85.9
     - 85.8
     - 85.6
     - 85.9
   * - settling error (ppm)
     - 5·10\ :sup:`−5`
     - 8·10\ :sup:`−4`
     - 0.16
     - 3·10\ :sup:`−13`
   * - aperture delay (ns)
     - 1.380
     - 1.360
     - 1.679
     - 1.285
   * - branch difference, SA less MDAC (ns)
     - −0.035
     - +0.003
     - −0.034
     - −0.023
   * - SA attenuation
     - 0.882
     - 0.894
     - 0.895
     - 0.867
   * - residue offset (mV)
     - 0.005
     - 0.011
     - 0.010
     - 0.011
   * - comparator offset σ (mV)
     - 5.57
     - 5.50
     - 5.50
     - 5.67
   * - OTA offset σ (mV)
     - 2.57
     - 2.57
     - 2.57
     - 2.57
   * - sampling noise (µV rms)
     - 65.7
     - 54.8
     - 67.6
     - 61.7

The aperture delays agree with the aperture bench of the CI run in gangsample-frontend, Results
(1.30, 1.37, 1.62 and 1.10 ns), which fits a sine over 16 conversions of the whole stage, within 0.19 ns, and the
branch differences within 0.01 ns. The comparator offset σ from the kit's data for the input pair
alone lies within the 5.29 to 5.93 mV that the offset bench draws from 30 samples.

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
     - 9.907
     - 61.40
   * - ss_cold
     - 9.914
     - 61.44
   * - ss_hot
     - 9.903
     - 61.38
   * - ff_cold
     - 9.906
     - 61.39

The same sine through the model with ideal blocks and no noise reads 9.91 bits, so at these
parameters the stage's ENOB is set by the 10-bit quantization, and the stretch row's 9.3 bits is
met at ss_cold and ss_hot. The OTA's noise in the amplify phase and
clock jitter are not modelled.

DNL yield
---------

Each draw scales every MDAC and SA DAC unit by 1 + σ·N(0, 1), with σ the MIM statistic over the
root of the unit's drawn area (220.5 µm² and 23.5 µm²), and adds a comparator and an OTA offset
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
     - 92.1
     - 0.281
     - 100
     - 0.063
   * - ss_cold
     - 92.0
     - 0.281
     - 100
     - 0.063
   * - ss_hot
     - 92.1
     - 0.281
     - 100
     - 0.063
   * - ff_cold
     - 91.7
     - 0.281
     - 100
     - 0.063

Under the reference statistic the 500 fF units miss the 99 % stretch row, as the hand estimate in MDAC,
Mismatch and the unit size foresaw (90 %). Each residue jump is Vref·C\ :sub:`s,k`/C\ :sub:`f`, so its error
has a σ of about √2 times the unit's, 0.27 %, or 0.34 LSB of the 10-bit output, at six
thresholds. The comparator and OTA offsets do not enter the DNL, since redundancy absorbs the
first and the second shifts every code alike.

Agreement with the transistors
------------------------------

The agreement bench converts 32 levels evenly spaced over ±0.95 Vref (61.3 mV apart) on the whole
stage, in four segments of eight. Each segment starts after reset with two lead-in conversions,
the two levels below its first one (−0.98 and −0.965 Vref for the first segment), which are not
judged. The measurement reads each conversion as the stage benches do, and the model computes the
residue at the same input and the transistors' code. The figure is the largest difference.

At tt (run of 2026-12-21) the largest difference is 0.133 mV, against the 1.5 mV row, and every
one of the 32 codes equals the model's. The difference is odd in the input, from +0.132 mV at
−0.95 Vref to −0.133 mV at +0.95 Vref, because the transistors' residue gain is closer to 4 than
the finite-gain term 1/(1 + 1/(A0·β)) that the model takes from the loop run. Each segment took
135 to 138 s of ngspice analysis.

Planted fault
-------------

``tests/faults/feedback_unit_by_area.patch`` draws both MDAC feedback units 15.81 µm square, the
size that gives 500 fF from the area capacitance alone, while the sampling units keep 14.85 µm.
With the 0.15 µm edge growth of the kit's model each feedback unit is 13 % larger than a sampling
unit. At ±Vref every unit goes to the same reference, so the full-scale residue stays exact and
the step bench can't see the fault. Away from full scale the residue is off by
(e/(1 + e))·(D − 3·Vin/Vref)·Vref for a feedback unit e larger, 47 mV at the stage bench's
+0.2 Vref, so the fault entry names the row ``function_typical``, whose stage bench at tt allows
10 mV. The model reads the larger unit from the netlist. With the patch applied to a copy, the
model bench at ss_cold gives (run of 2026-12-21):

.. list-table::
   :header-rows: 1

   * - Figure
     - Design
     - With the fault
   * - mdac_feedback_unit_ff
     - 508.1
     - 574.8
   * - enob_bits
     - 9.914
     - 5.877
   * - nominal_missing_codes
     - 0
     - 84
   * - dnl_yield_pct
     - 92.0
     - 0

In a fault run (``signoff run signoff/gangsample.toml --only faults``, 2026-12-21) the patched
copy's stage bench at tt reads 5 failures, with residue errors of −40.9 mV at −0.55 Vref and
+46.7 mV at +0.2 Vref, so the row fails as it should.

A feedback unit only 2 % larger (15 µm square) moves the model as clearly, to 8.32 bits and 8
missing codes at ss_cold, but no binding row sees it. The residue then moves by at most 8 mV at
the stage bench's levels, inside its 10 mV, and the ENOB row is a stretch row, which a fault run
does not judge.
