Stage integration
=================

The stage (``spice/gangsample.spice``) joins the leaf cells and the co-simulated SA control. Every
bench of the whole stage includes ``benches/fixture.inc``, which drives the stage as its ports
require: the input through 200 Ω in each leg, REFP, REFN and VCM through 50 Ω, the clock through
50 Ω with 1 ns edges, IBIAS as a 10 µA current from VDD, 1 pF on each output and 5 fF on each
digital output. Each bench writes a raw file, and ``gangsample.measure`` finds every phase edge in
it and computes the figures.

Measurement
-----------

Every CLK fall after RSTN rises must give one conversion. The measurement lays the expected CLK
falls out from the period of the first two, up to the last one whose CLK rise lies in the run, so
a clock that stops still leaves its slots. A conversion is sampled where PHI1E falls within half a
period of its CLK fall, and its input is the differential source voltage at that edge. Its delay
d is the time from CLK falling to PHI1E falling, taken from that conversion alone.

The code (D2 to D0) and the residue (OUTP − OUTN) are read at CLK rising + d + 0.5 ns, where a
following stage on inverted CLK samples them. The residue is read a second time 10 ns earlier
(but not before PHI2 rises) for the settling check. A conversion is missing when CLK or PHI1E does
not fall, when PHI2 does not rise before the read instant, or when a D line lies between 10 % and
90 % of VDD at the read instant. The stage, step, mismatch and start-up benches count a missing
conversion, and every other bench stops with an error.

clkgen holds PHI2 until at least CLK rising + d + 1.5 ns, so the residue is still held at the
read instant. Before that change, PHI2 fell 0.61 ns after CLK rose at tt and every residue read
within 30 mV of zero at the read instant, while every code was right. With the held PHI2 the step
bench reads 0.71 mV at tt and 2.26 mV at ff_cold (runs of 2026-12-20 at commit 905d739).

.. list-table:: Figures of the stage benches
   :header-rows: 1

   * - Bench
     - Figure
     - Definition
   * - stage
     - failures
     - Missing conversions, and conversions whose code lies outside the codes that thresholds
       moved by Vref/8 allow or whose residue is more than 10 mV from 4·Vin − D·Vref
   * - step
     - residue_error_mv, residue_error_early_mv
     - Worst residue error at the read instant, and 10 ns earlier
   * - step
     - hold_excursion_mv
     - Largest distance of OUTP or OUTN from VCM between PHI1 falling and 0.5 ns before PHI2 rises
   * - step
     - output_cm_error_mv, output_cm_mean_mv
     - Largest distance of (OUTP + OUTN)/2 from VCM at the read instant, and its signed mean, printed
       without a row. In the clean-clone CI run of commit f43ce4b the largest distance is 6.8 mV at
       tt, 19.6 mV at ss_cold, 9.6 mV at ss_hot and 25.1 mV at ff_cold
   * - step, mismatch
     - missing_conversions
     - CLK falls without a complete conversion
   * - mismatch
     - residue_error_mv
     - Worst residue error of the conversions at ±Vref
   * - mismatch
     - offset_mv, gain_part_mv
     - Mean of the mean errors at +Vref and −Vref (signed), and half their difference (magnitude)
   * - mismatch
     - ratio_error_mv
     - Worst distance of an error at ±Vref/2 or ±Vref/4 from the offset
   * - ramp
     - threshold_error_mv
     - Worst of the distance of an input outside the interval of its code plus its local step,
       and of the step between two levels whose codes differ
   * - ramp
     - residue_peak_mv
     - Largest residue magnitude
   * - aperture
     - sa_delay_ns, mdac_delay_ns
     - Delay of each branch's sample behind the source, from PHI1E falling
   * - aperture
     - aperture_delay_ns, branch_delay_difference_ns
     - Mean of the two delays, and the SA delay less the MDAC delay
   * - aperture
     - difference_mv
     - Worst difference of the two samples, each referred to the input through its own gain
   * - conversion
     - time_ns
     - Worst time from CLK falling to DONE rising or to the last D or thermometer edge within
       1 ns after it
   * - conversion
     - unsettled_decisions
     - Decisions whose top-plate difference at the comparator clock, referred to the input, lies
       more than Vref/64 from its final value
   * - conversion
     - late_code_moves
     - Conversions with a D or thermometer edge while DONE is high, from 1 ns after DONE rises to
       1 ns before it falls
   * - startup
     - settle_cycles
     - CLK falls after the supply reaches 99 % before the run of correct conversions that lasts to
       the end, a missing conversion counting as wrong
   * - offset
     - offset_mv, failed_searches
     - Input that flips the first decision, less Vref/8, and whether the search failed
   * - every post-processed bench
     - conversions, cpu_s_per_conversion
     - Expected conversions, and ngspice's total analysis time divided by them

The local step of a ramp level is the larger of its steps to the levels before and after it, so
the threshold figure never under-reads. The threshold of a code that a level missed lies at most
one local step beyond that level.

The aperture bench fits each branch's samples to g·Vin(t − τ) + c at the PHI1E edges, where Vin
is the source sine. The fit is linear in sin ωt, cos ωt and 1, and the source's own fit over its
whole periods gives ω and the phase that τ is taken from. The SA branch is read on the top plates
at the first comparator clock, the MDAC branch as the residue plus D·Vref. The gain of each branch
also refers its samples to the input for difference_mv, and any static difference stays in the
figure.

The conversion bench takes the SA attenuation as the slope of the top-plate difference at the
first comparator clock against Vref/8 − Vin over the run (0.916 at tt), and stops with an error
outside 0.5 to 1. A decision's final value is read 0.2 ns before the next DAC bit moves, or before
PHI2 rises where no bit moves after the third decision, since PHI2 switches the shared references.

The offset bench bisects the SA core's input over 0.5 V either side of Vref/8 in 12 steps
(0.24 mV). A search fails when a bound gives the wrong decision or no full decision (Q and QN
less than VDD/2 apart), or when the result ends at a bound. A step inside the search is decided
by the sign of Q − QN at the end of the run, even when the latch has not finished regenerating.
An input within tens of µV of the flip point regenerates for longer than the run, so counting such
a step as a failure made nominal searches at ss_cold fail on the extracted core (run of
2026-12-20), while a stuck, dead or inverted comparator is caught at the bounds.

Ramp staircase
--------------

The ramp bench is a staircase in four segments (parameter ``segment``, 0 to 3) that run side by
side. Each level is set 5 ns after CLK rises and held through the next sampling edge, so the
input is still when it is sampled and no aperture delay enters. The judged levels lie 15 mV and
45 mV either side of each threshold that decides a code (±Vref/8, ±3Vref/8, ±5Vref/8), and at
±0.95 Vref. These are the levels that set the two figures. The threshold figure is read next to a
threshold, and the residue is largest at the ends (800 mV), against 440 mV next to a threshold. No
level lies between the groups, so the staircase steps by 160 mV from one threshold's group to the
next and by 280 mV from each end to the nearest group.

.. list-table:: Staircase segments
   :header-rows: 1

   * - Segment
     - Lead-in levels (V)
     - Judged levels (V)
     - Following level (V)
   * - 0
     - −0.98, −0.965
     - −0.95, −0.67, −0.64, −0.61, −0.58, −0.42, −0.39
     - −0.36
   * - 1
     - −0.42, −0.39
     - −0.36, −0.33, −0.17, −0.14, −0.11, −0.08
     - 0.08
   * - 2
     - −0.11, −0.08
     - 0.08, 0.11, 0.14, 0.17, 0.33, 0.36
     - 0.39
   * - 3
     - 0.33, 0.36
     - 0.39, 0.42, 0.58, 0.61, 0.64, 0.67, 0.95
     - 0.965

Each segment converts two lead-in levels and then its judged levels, 26 judged levels and 34
conversions a corner. Segments 1 and 2 judge six levels and stop one period earlier than 0 and 3,
which the deck's parameter ``conversions`` sets. After the last conversion the staircase steps
once more, and the measurement takes that following level from the source at the end of the run
as the upper neighbour of the last judged level. A run that ends without that step stops with an
error. The measurement tests read the levels from the deck and check that every deciding
threshold has its four levels, that the segments join into one rising staircase, and that each
segment crosses a threshold, since a segment without a crossing gives no threshold reading. You
run one segment with ``signoff sim signoff/gangsample.toml ramp --corner tt --at segment=1``.

With exact thresholds the figure reads 30 mV, the step across each threshold. A threshold that
has moved by 15 to 45 mV reads 45 mV, the 15 mV by which it passed a level and that level's step.
A threshold that has moved by more than 45 mV gives the outer level of its group the wrong code,
and that level's local step is the 160 mV or 280 mV step to the next group, so the figure reads
at least 205 mV and the row fails. The row therefore fails from 45 mV of threshold error, where
the previous staircase failed from about 100 mV. It is stricter than Vref/8 and still passes no
threshold beyond it.

Because the bound reads the spacing of the levels, the ramp also prints each decision's own error
(``decision_error_mv``, its signed mean and a table line a conversion). It reads the SA top plates
where each comparator clock starts to rise, refers them to the input through the attenuation fitted
over the run's decisions, and takes away Vin less that decision's threshold, which follows from the
code. In the clean-clone CI run of commit 937db05 the largest error is 5.2 mV at tt, 4.1 mV at
ss_cold, 5.0 mV at ss_hot and 6.7 mV at ff_cold, each in segment 3, where the third decisions near
+0.95 Vref read up to 2.7 mV high on average. They lie far inside Vref/8. Saving the three traces
that this needs added no time points to the runs.

The previous staircase stepped by 15 mV within ±52.5 mV of each threshold and from ±0.89 to
±0.95 Vref, and by 42.5 to 50 mV between, with 19 judged levels and 21 conversions a segment. It
read 15 mV at every corner in the CI run of commit 53fe81e. The current staircase reads 30 mV at
every corner, so every threshold lies within 15 mV of its place, and the residue peak stays at
the ends.

.. list-table:: Ramp figures, ``signoff sim`` at each corner, commit a903613, 2026-12-21
   :header-rows: 1

   * - Corner
     - threshold_error_mv
     - residue_peak_mv
   * - tt
     - 30
     - 799.99
   * - ss_cold
     - 30
     - 799.95
   * - ss_hot
     - 30
     - 799.85
   * - ff_cold
     - 30
     - 800.22

The previous and the current staircase were run at the same time, one segment of each at once,
at tt and at ss_cold (``signoff sim`` of 2026-12-21, commit f1bd935 against a903613). Analysis
times follow the load of the machine, and two runs of the previous staircase took 606 and 647 s
at tt and 558 and 800 s at ss_cold. The count of accepted time points does not depend on the
load, and it fell to 44 % at both corners.

.. list-table:: Cost of the ramp, four runs a corner
   :header-rows: 1

   * - Corner
     - Staircase
     - Conversions
     - Analysis time
     - Per conversion
     - Longest run
     - Time points
   * - tt
     - previous
     - 84
     - 647 s
     - 7.7 s
     - 194 s
     - 55,216
   * - tt
     - current
     - 34
     - 267 s
     - 7.8 s
     - 79 s
     - 24,506
   * - ss_cold
     - previous
     - 84
     - 800 s
     - 9.5 s
     - 226 s
     - 55,203
   * - ss_cold
     - current
     - 34
     - 350 s
     - 10.3 s
     - 113 s
     - 24,531

A conversion costs a little more than before, because each run spends about 920 time points
(14 % of a segment of nine conversions) before its first conversion at 700 ns. About 90 of them
fall before the first CLK edge, 200 in the first reset cycle and 630 in the cycle in which RSTN
rises. RSTN must stay low for two cycles and the fixture sets the first CLK fall, so that time is
kept. The two lead-ins are kept as well, although the first conversion after reset gives the
same code as the same level inside the staircase, with a residue within 8 µV of it at tt and
ss_cold (previous staircase, lead-ins of segments 1 to 3 against the same levels judged in
segments 0 to 2).

Start-up bench
--------------

The start-up bench ramps VDD from 0 in 1 µs with the clock running, holds RSTN low for two
cycles, and converts +0.30, −0.30, +0.95 and −0.95 Vref in turn from the first CLK fall after
the ramp (1.2 µs), 12 conversions. The figure can therefore read up to 12 cycles, and each level
is converted once more after the eighth cycle, the row's limit, so a stage that never converts
one of the levels right reads 9 to 12. The measurement stops with an error when the run holds
fewer than 12 cycles after the ramp.

Before commit 4d60a87 the bench converted 16 levels after the ramp and ran to 5.1 µs. Both
versions were run at the same time at each corner (``signoff sim`` of 2026-12-21), and every one
read 0 cycles.

.. list-table:: Cost of the start-up bench
   :header-rows: 1

   * - Corner
     - Conversions
     - Analysis time
     - Per conversion
     - Time points
   * - tt
     - 16
     - 122 s
     - 7.6 s
     - 11,570
   * - tt
     - 12
     - 103 s
     - 8.6 s
     - 9,054
   * - ss_cold
     - 16
     - 179 s
     - 11.2 s
     - 11,495
   * - ss_cold
     - 12
     - 131 s
     - 10.9 s
     - 8,978

The 1.2 µs before the first counted conversion take about 1,730 time points, so the bench keeps
78 % of its time points with three quarters of its conversions.

Simulation settings
-------------------

Every transient of the whole stage runs with KLU, a print step of 1 ns, a step bound of 4 ns and
reltol 2e-3. The print step once bounded the time step too, and a 0.1 ns step cost 39 s of CPU
per conversion at tt against 12 s with 1 ns and KLU, with the same residues to 10 µV. The
stability bench keeps KLU and the 1 ns step with the default tolerances.

Three solver options were tried on the step bench at tt (runs of 2026-12-20 at commit badbad4,
91 s of analysis for the plain deck on a loaded machine). They are kept only where the step
figures move by less than 0.1 mV.

.. list-table:: Solver options tried on the step bench at tt
   :header-rows: 1

   * - Option
     - Analysis time
     - Residue error
     - Kept
   * - none
     - 91 s
     - 0.658 mV
     - 
   * - ``bypass=1``
     - 73 s
     - 2.336 mV, residues moved by up to 1.8 mV
     - no
   * - ``trtol=12``
     - 108 s
     - 0.658 mV, unchanged
     - no
   * - ``abstol=1e-10 vntol=1e-5``
     - 110 s
     - 0.672 mV
     - no

A bound of 4 ns on the time step (``.tran 1n 2.1u 0 4n``) was tried later on the step bench, with
the deck and its unchanged twin run side by side (runs of 2026-12-21 at commit 401dbf8). It cut the
analysis time by 10 % (137 to 123 s at tt, 131 to 118 s at ss_hot), and every residue moved by
less than 5 µV.

In the CI run of commit 5b9303e the runs added up to about 355 CPU-minutes over 50.6 minutes of
wall time, and a conversion cost 27 to 37 CPU-seconds with 16 runs side by side, twice the first
cut's 13.9 s. A profile of the step bench showed where the time goes. Three quarters of it is
device evaluation, and the stage held 692 transistors, of which 282 were the SA core's extracted
fingers and 150 the output cells of the SA control. Removing the extracted capacitors changed
nothing (134 s against 135 s), while every transistor removed saved about as much as its share.
The accepted time points cluster at the edges: 47 % lie in the first 30 ns after CLK falls, where
the SA conversion runs, and 20 % in the 20 ns around CLK rising.

Four changes were then tried on copies of the step run at tt, run four or five side by side
(2026-12-21, analysis times comparable only within one batch):

.. list-table:: Changes tried on the step bench at tt
   :header-rows: 1

   * - Change
     - Analysis time
     - Largest residue move
     - Kept
   * - none
     - 180 s
     - 
     - 
   * - 4 ns step bound
     - 160 s
     - 0.01 mV
     - yes
   * - ``reltol=2e-3``
     - 148 s
     - 0.02 mV
     - yes
   * - both
     - 130 s, then 147 s in the next batch
     - 0.02 mV
     - yes
   * - both, and the SA control's outputs on buf_2 and buf_1
     - 131 s
     - 0.01 mV
     - yes
   * - both, and the SA core's fingers merged
     - 111 s
     - 0.01 mV
     - yes
   * - all of these
     - 95 s
     - 0.01 mV
     - yes
   * - all, with a 10 ns step bound
     - 176 s against 177 s
     - 0.09 mV
     - no
   * - all, with ``reltol=3e-3``
     - 148 s against 177 s
     - 0.02 mV
     - not yet

The kept changes were then checked at every corner on the step and stage benches against the
previous commit (5302f78), 16 runs side by side. Every code stayed the same and every residue
moved by at most 0.04 mV (ff_cold stage), inside the 0.1 mV allowed for a change of solver
settings. ``reltol`` sits in ``benches/fixture.inc`` and the step bound in each deck's ``.tran``
line. In the CI run of commit 7828fef a conversion costs about 12 CPU-seconds, and the whole CI
took 22.7 minutes and 160.5 CPU-minutes (README, CI time).

Sine
----

The sine bench (``python3 -m gangsample.modelbench sine``) converts a coherent sine of 0.95 Vref
at 1.9375 MHz, 31 cycles in 64 conversions, and reads each conversion as (D·Vref + residue)/4
where a following stage samples. It prints the front end's SNDR, HD2, HD3 and SFDR, the delay and
gain of a sine fitted at the PHI1E edges and the error left after them, and no ENOB: with 64
points an ENOB with an 8-bit back end moves by about ±0.35 bit with the sine's phase. The same
bench runs the sweep deck and the model's block decks at its corner, so it also prints the
sweep's predicted SNDR and the model's SNDR at the same instants.

The 64 conversions run as four segments of 16 side by side, each after its own reset and two
lead-ins, with its source's phase moved by 2790° a segment (7.75 cycles in 16 periods), so that
each segment's conversions take their places in the one coherent record. The measurement checks
that every segment's source continues the first one's. A single run of 66 conversions took
938 CPU-seconds at tt, and set CI's wall time.

The deck bounds the time step at 2 ns in place of the fixture's 4 ns. With the fixture's setting
the record at tt read 78.8 dB: its HD3 (−82.4 dBc) lay within 1.4 dB of the sweep's −81.0 dBc, and
the rest was a floor near −82 dBc spread over every bin. With reltol 1e-3 and 2 ns the same single
run read 80.38 dB and −81.01 dBc, the sweep's prediction to 0.05 dB, in 1,507 CPU-seconds
(``signoff sim`` of a one-run copy of the deck at tt, 2026-12-21). On the first segment at tt,
against that setting, reltol 1e-3 with 4 ns steps moved the record by 2 µV rms and reltol 2e-3
with 2 ns steps by 13 µV rms, a floor near −94 dBc, in 301 and 250 CPU-seconds run side by side,
so the deck keeps the fixture's reltol and takes the 2 ns bound.

``make sine-corners`` at commit 39af266, with reltol 1e-3 and 2 ns steps, gave, with each segment
taking 5 to 6 CPU-minutes:

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply
     - SNDR
     - HD2
     - HD3
     - Sweep
     - Model
     - Fitted delay
   * - tt
     - 1.80 V
     - 80.38 dB
     - −114.4 dBc
     - −81.0 dBc
     - 80.43 dB
     - 80.34 dB
     - 1.922 ns
   * - ss_cold
     - 1.62 V
     - 72.64 dB
     - −109.7 dBc
     - −77.2 dBc
     - 72.79 dB
     - 72.58 dB
     - 2.130 ns
   * - ss_hot
     - 1.62 V
     - 77.41 dB
     - −114.6 dBc
     - −96.6 dBc
     - 77.77 dB
     - 77.14 dB
     - 2.308 ns
   * - ff_cold
     - 1.98 V
     - 72.86 dB
     - −117.7 dBc
     - −72.9 dBc
     - 72.84 dB
     - 72.83 dB
     - 1.671 ns
   * - ss, −40 C (ss_cold_high)
     - 1.98 V
     - 78.56 dB
     - −138.5 dBc
     - −81.7 dBc
     - 78.40 dB
     - 78.58 dB
     - 1.968 ns
   * - ff, −40 C (ff_cold_low)
     - 1.62 V
     - 72.75 dB
     - −110.3 dBc
     - −73.5 dBc
     - 72.73 dB
     - 72.61 dB
     - 1.746 ns

With reltol 1e-4 and steps of at most 0.5 ns (``signoff sim signoff/gangsample.toml sine --corner
tt --at fine=1`` at commit 07d80e3, 702 CPU-seconds a segment) the sine at tt reads 80.36 dB, HD2
−118.9 dBc, HD3 −81.00 dBc and a fitted delay of 1.922 ns, and its record lies within 12 µV rms of
the record of the CI run of commit 19d0a9a (reltol 1e-3, 2 ns steps).

The sweep predicts every case within 0.36 dB and the model within 0.27 dB. At ss_hot the
third harmonic is small (−96.6 dBc) and the SNDR is set by higher odd harmonics, which the
curve also gives. Before the input samplers were changed the same sine read 59.3 dB at tt,
58.7 dB at ss_hot, 59.5 dB at ff_cold, 66.3 dB at ss_cold, 57.3 dB at ss, −40 C, 1.98 V and
56.4 dB at ff, −40 C, 1.62 V (clean clone of commit 8bc16fe), and 59.34 dB at tt here
(``signoff sim`` of the single-run deck, 2026-12-21, on the netlists of commit f8f9545).

Design failures
---------------

The first run of the stage bench at tt showed a residue error of 2 % of the residue at every
code. The residue was read 0.1 ns before the 50 % point of PHI2 falling, where the feedback switch
is already opening and the reset switch is closing. Read 0.5 ns before that point, every residue
lies within 0.4 mV of its ideal value.

ngspice fails with "Too few parameters" or "1 formal but 0 actual params" when a deck holds two
copies of a subcircuit that is instanced with ``m=`` or that takes its default from a ``.param``
inside its body. Each listed cell brings its own copy of every subcircuit under it, so the
sampler, which both the SA DAC and the MDAC use, would appear twice. The sampler therefore takes
its size as a parameter on its ``.subckt`` line (``units``, the multiple of the 50 fF unit), which
ngspice accepts twice, and it is netlisted inside its parents rather than listed as a cell.

The stability bench first tied each held capacitor to its end-of-phi2 voltage through 1 TΩ. The
off lvt top-plate switches leak nA into the summing nodes, so the operating point moved the
summing nodes by 0.35 V from the transient. The ties are now 1 MΩ, whose poles lie two decades
below the loop crossover, and the operating point lies within 1 mV of the transient at tt.
