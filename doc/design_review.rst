Design review
=============

The architecture of the stage (gangsample-frontend architecture) was reviewed before design work
against the requirements alone. Each fault below was shown with a failing case, and the
architecture was changed to remove it. No limit of the specification was eased. The last column
names the bench or run in this project that covers the fault.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The SA control reads the decision before it drops the request, so the first decision hangs
       because READY falls only after the request falls. Acting on READY rising can store the
       previous decision: at Vin = +0.30 V the second decision reads 1, the code ends at 6 and the
       residue is -1.8 V. Dropping and raising the request in one evaluation leaves the comparator
       no reset.
     - serious
     - Four-phase handshake. READY rising drops the request, READY falling stores the latched
       decision, switches the DAC and raises the request. READY is formed from the StrongARM
       outputs, and only the rising request passes through sa_delay.
     - stage bench, inputs +0.30 and -0.30 Vref convert to D = +1 and -1 (row function_typical);
       logic bench with the latch edge 20 ps either side of READY (row logic_bench), and the
       planted fault that stores on READY rising, which it catches
   * - R2
     - Settling budgeted for one pole. At the row's 55 degrees of phase margin with a loop
       crossover of 18.7 MHz the error 65 ns into phi2 is 13.6 mV per volt, so the 3 mV residue
       row fails with every other term at zero.
     - serious
     - Design phase margin of at least 70 degrees at every corner and a loop crossover of at least
       17.6 MHz. The 55 degree row is unchanged.
     - step bench prints the residue error at the end of phi2 and 10 ns earlier; stability bench
       prints both phase margins and the crossover
   * - R3
     - With the phases held in phi2 the summing nodes and the CMFB node touch only capacitors, so
       the operating point leaves them at a gmin-defined voltage. A 1 TOhm tie to a fixed voltage
       opens the common-mode loop at DC, and both phase margins are then taken on a saturated OTA.
     - serious
     - Each capacitor that holds charge in phi2 gets 1 TOhm in series with a source equal to its
       voltage at the end of phi2 in a transient of the same deck.
     - stability bench prints the operating point beside the transient and fails beyond 10 mV
       (row stability_operating_point)
   * - R4
     - Common-mode feedback on the first-stage loads closes a positive loop, so every conversion
       fails at every corner.
     - serious
     - The CMFB drives the gates of the second stage's PMOS current sources, where the sign is
       negative.
     - stability bench (negative common-mode loop gain at low frequency); startup bench
   * - R5
     - The OTA runs open loop between phi1 falling and phi2 rising. A few mV of injection
       difference drive the outputs to the rails, and slewing back leaves about 8 mV of error.
     - serious
     - The outputs are held at VCM from phi2 falling until phi2 rises again.
     - step bench prints the largest output excursion from VCM between phi1 falling and phi2
       rising (row hold_excursion, at most 50 mV)
   * - R6
     - With a +-1 V residue at ss, -40 C, 1.62 V each output device has 0.3 V across it, and an
       uncascoded first stage gives 59 to 67 dB in all, a gain error of 1.9 to 5 mV against 0.9 mV.
     - serious
     - Cascoded (telescopic) first stage, and at least 74 dB with the outputs at 0.3 V and 1.3 V
       at ss_cold.
     - ota bench at ss_cold (rows ota_gain_low and ota_gain_high); step bench at ss_cold
   * - R7
     - An NMOS input pair at a summing-node level of 1.0 V with a regular-Vt PMOS second stage
       leaves 30 mV across the pair, and a PMOS top-plate switch at that level needs about 0.5 mm
       of width at ss, -40 C.
     - serious
     - VCMI of about 0.55 V with NMOS top-plate switches, lvt PMOS input pairs in the OTA and the
       comparator, NMOS second stage.
     - ota bench counts OTA devices out of saturation at ss_cold with the outputs at both extremes
       (row ota_saturation)
   * - R8
     - The conversion time was taken at the DAC after the third decision, which never moves for
       half of the inputs, and the logic delay of about 1 ns per READY edge was left out.
     - serious
     - Time from CLK falling to DONE with D settled at the MDAC switches, decisions taken before
       the DAC settled within Vref/64 are counted, and the bridges carry 1 ns per READY edge.
     - conversion bench with inputs at +0.95, +0.30, -0.30 Vref and one on +Vref/8 (rows
       conversion_time and unsettled_decisions)
   * - R9
     - A 128-conversion ramp of the whole stage takes 20 to 30 minutes, and four corners put CI
       at 150 to 265 CPU minutes.
     - serious
     - The ramp runs in four segments side by side, and every run stays under 15 minutes.
     - ramp bench (parameter segment); the stage benches print CPU seconds per conversion
   * - R10
     - The ramp's threshold figure can read one 15 mV step low, so a threshold 130 mV off passes.
     - minor
     - The figure adds one ramp step.
     - measurement test of a known threshold offset; the planted threshold fault (one SA DAC unit
       drawn 7.85 µm square, thresholds moved by about 130 mV), run by ``make fault-threshold``
       outside CI on the schematics, read 150 mV and was caught (run of 2026-12-21)
   * - R11
     - phi2 cannot fall before CLK rises, because clkgen has only CLK and DONE to time from.
     - minor
     - Timing runs from CLK rising, and every bench finds the phase edges in its waveforms.
     - clkgen bench measures every edge and non-overlap gap

Findings during design
----------------------

These faults were found while the first cut was built. They change no block of the architecture.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A regular-Vt NMOS top-plate switch with its source at VCMI (0.55 V) has a threshold of
       about 0.91 V at ss, −40 C, so it keeps 0.16 V of overdrive at 1.62 V, not the 0.4 V that
       the architecture assumed (Blocks, VCMI).
     - serious
     - The MDAC's top-plate switches are lvt devices, which keep about 0.28 V of overdrive there.
       The SA DAC's followed later (D5).
     - aperture bench at every corner (row branch_difference); step bench at ss_cold
   * - D2
     - The stability bench's 1 TΩ ties cannot hold the summing nodes against the nA leakage of
       the off lvt top-plate switches. The operating point then lies 0.35 V from the transient.
     - serious
     - The ties are 1 MΩ. Their poles lie two decades below the loop crossover.
     - stability bench (row stability_operating_point)
   * - D3
     - The residue read 0.1 ns before the middle of the PHI2 falling edge is taken while the
       feedback switch opens, and reads 2 % high.
     - serious
     - The residue is read 0.5 ns before that point, ahead of the switch edges.
     - stage and step benches

Review of the first cut
-----------------------

The first cut of the whole stage was reviewed against the plan and the specification by reading
its netlists, benches and measurement code and by short simulations, and the cases of a second
outside reading of the plan (O1 to O4) were checked in the same pass.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The residue was gone before a following stage could sample it. A copy of the stage on
       inverted CLK samples d after CLK rises (d is the delay from CLK falling to PHI1E falling,
       0.43 ns at ff_cold), and PHI2 fell 0.43 ns after CLK rose. Read at that instant the residue
       was 137 mV off at ff_cold, while the step bench, reading before CLK rose, passed.
     - serious
     - clkgen holds the CLK input of the PHI2 gate with a starved stage (W 0.42 / L 2 µm PMOS on
       a 3 × 3 µm MIM), so PHI2 falls 2.8 to 4.0 ns after CLK rises, 1.84 ns past a following
       stage's sampling instant at ff_cold and 2.66 ns at ss_cold. PHI1 and PHI1E follow it.
       Every whole-stage bench reads the code and the residue at CLK rising + d + 0.5 ns.
     - clkgen bench at every corner with the blocks it drives as loads (rows
       clock_hold_for_next_stage, at least 1 ns, and sampling_delay, 0.4 to 1 ns); stage, step,
       ramp, aperture, mismatch and start-up benches read at the following stage's instant
   * - R13
     - Only the comparator was simulated with mismatch, so the amplifier's offset (six samples
       at tt gave −7.7 to +17.5 mV of residue error) reached no row.
     - serious
     - The mismatch bench converts ±Vref, ±Vref/2 and ±Vref/4 with mismatch in every device, 10
       samples at tt with fixed seeds, and prints the residue error, the offset, the gain part and
       the capacitor-ratio error. The offset is the amplifier's input offset times about 4.5 and is
       the same for every code, so it is an offset of the whole converter. Storing it on the summing
       nodes is a later mode.
     - mismatch bench (row mismatch_gain_part, at most 3 mV in every sample); the offsets are
       listed in the README
   * - R14
     - The step bench at ff_cold read a static gain error of +0.22 % (2.28 mV of 3 mV) while
       ss_cold read −0.02 %.
     - serious
     - The channel charge of the MDAC's top-plate switch splits between VCMI and the summing node
       in a ratio set by the input-dependent sampler resistance, so the charge kept differs between
       the P and N sides in proportion to the input. Runs at ff_cold with a 20 Ω source (0.72 mV)
       and with 12 µm and 6 µm switches (0.98 and 0.23 mV) showed it, while a later PHI1 changed
       nothing. The switch is now 12 µm, and VCMI follows the supply (0.345 VDD), which lowers the
       overdrive at 1.98 V. The step bench reads 0.50 mV at ff_cold. The cause is written in the MDAC
       note.
     - step bench at every corner and at the crossings
   * - R15
     - The measurement tests built their expected waveforms from the code under test, and 30 of
       49 mutations of the measurement code survived them.
     - serious
     - Every figure that the project computes has a known-answer test with values typed in, such
       as residue(+0.30 Vref, D = +1) = +0.20 V and 11.9 mV for 1 ns of SA skew on the full-scale
       1.9 MHz sine. Test signals lie off the tolerance boundaries. 24 mutations of the new code,
       among them a gain of 2, a swapped edge, a late read and a doubled conversion time, each
       failed a test.
     - pytest (tests/test_measure.py)
   * - R16
     - Silent passes. A clock that stopped after two cycles gave no failure, start-up counted
       conversions rather than cycles, a stuck or inverted comparator ended every offset search at a
       bound (sigma 0), a phase margin of 180° plus the phase hid a sign slip, code moves after DONE
       + 5 ns were ignored and a D line at mid-rail read as a bit.
     - serious
     - Every CLK fall after reset must give a complete conversion, and a missing one is a failure
       or an error. Start-up counts clock cycles. The offset search covers ±0.5 V and fails when a
       bound gives the wrong or no decision or the result ends at a bound. Each loop's phase at
       100 Hz is printed and held within 20° of negative feedback. A code move while DONE is high and
       a D line between 10 % and 90 % of VDD fail.
     - pytest; rows step_conversions, offset_searches, code_held, amplify_loop_sign,
       cm_loop_sign and local_cm_loop_sign. A slip that latches the amplifier (inputs swapped) reads
       near 0° at 100 Hz, and is caught by the operating-point and margin rows instead
   * - R17
     - The unsettled-decision check was applied on the top plates, whose attenuation is about
       0.92, so it was 8 % lenient, and the third decision's final value was read after PHI2 had
       switched the shared references.
     - minor
     - The check is referred to the input through the attenuation measured in the same run (0.916
       at tt), and the third decision's final value is read before PHI2 rises.
     - conversion bench at every corner (row unsettled_decisions)
   * - R18
     - The stage holds the source as it was about 1.1 ns before PHI1E falls, so a moving input
       compared with the source at the PHI1E edge reads a residue error although every code is
       right.
     - minor
     - The aperture bench fits each branch's samples of the 1.9 MHz sine with a delay and prints
       both delays, their mean (the aperture delay) and their difference. The ramp is a staircase that
       is still at every sampling edge.
     - aperture bench (figures aperture_delay_ns and branch_delay_difference_ns)
   * - O1
     - Nothing was said to set the common mode of the OTA's first-stage outputs.
     - wrong
     - The OTA has a local common-mode loop, sense devices on MIDP and MIDN mirrored into the load
       gates, of negative sign. Its phase margin is now measured.
     - stability bench at every corner (rows local_cm_loop_pm, at least 55°, and
       local_cm_loop_sign); mismatch bench with amplifier mismatch (gain part at most 0.15 mV)
   * - O2
     - A following stage samples the residue after the amplify loop has opened.
     - serious
     - Same as R12.
     - as R12
   * - O3
     - The conversion-time row could pass with the DAC unsettled.
     - handled
     - The project's row on unsettled decisions is judged at every corner, with the repairs of
       R17.
     - conversion bench (rows conversion_time and unsettled_decisions)
   * - O4
     - Equal slow bridge delays could hide an early comparator clock when sa_delay has not
       recovered.
     - wrong as stated
     - sa_delay recovers within 0.2 ns of request-low time at ff_cold and ss_cold. The other half
       stands: once the flow gives each path its own delay, the bridges carry the fastest request and
       the slowest DAC bits.
     - conversion bench with the flow's per-path delays at every corner (rows conversion_time and
       unsettled_decisions), and with the fast corner's delays at ff_cold (row
       unsettled_decisions_fast_logic); findings D11 and D12

Review of the changed plan
--------------------------

The changes above were read once more against the specification and the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - CI time. Four corners, the mismatch samples and the model's own ramp came to about 1100
       clock cycles, 250 to 275 CPU minutes at 14 to 15 s a conversion.
     - serious
     - The ramp is a staircase with 15 mV steps within ±52.5 mV of each threshold and at both ends
       and coarser steps between, 84 conversions a corner against 136, and the clkgen bench stops
       after its second cycle. A profile put three quarters of the time in device evaluation, so
       the SA core's extracted fingers are merged into one device each (282 transistors to 111),
       the SA control's output cells are sized to their loads, and the stage benches run with
       reltol 2e-3 and a 4 ns step bound, each residue moving by at most 0.04 mV (stage note). A
       conversion now costs about 12 CPU-seconds in CI against 25. The model's own ramp of
       32 conversions, its block runs and the logic flow have to fit the remaining 40 minutes.
     - Clean-clone CI run of commit 7828fef: 22.7 minutes of wall time and 160.5 CPU-minutes of
       whole-stage runs; with the model, agreement, logic and flow benches, the run of commit
       53fe81e took 27.1 minutes and 184.8 CPU-minutes of user time (README, CI time)
   * - R20
     - The offset and gain split at ±Vref cannot see the MDAC capacitor ratios, because every
       unit goes to one reference there.
     - serious
     - The mismatch samples also convert ±Vref/2 and ±Vref/4. Their ratio errors are at most 0.64
       mV. The continuous models that every bench simulates give cap_mim_m3_1 a mismatch of 0.47 %
       over the square root of the area in µm², a sixth of the 2.8 % in the kit's reference model
       file. The unit stayed at 500 fF then (MDAC note), and the model draws the units from both
       statistics. R26 made the units 1.1 pF.
     - mismatch bench; the model bench (row dnl_yield)
   * - R21
     - Three hold rules disagreed, and a delay sized to a fixed 2 ns failed at ss_cold.
     - serious
     - One rule: PHI2 falls no earlier than CLK rising + d + 1.5 ns, checked at every corner
       against the stage's own d.
     - clkgen bench at every corner (row clock_hold_for_next_stage)
   * - R22
     - Listing sa_core in place of sa_dac and comparator left its schematic without their
       subcircuits.
     - serious
     - sa_core has a [[cell]] entry whose schematic names the sa_core, sa_dac and comparator
       netlists, in both configurations.
     - sa_core DRC, LVS and extraction in CI (signoff/sa_core.toml)

Findings while closing the corners
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D4
     - Loaded with the blocks it drives rather than with estimated switch gates, the clock
       generator gave only 0.13 ns between PHI2 falling and PHI1 rising at ff_cold, against the 0.2 ns
       row.
     - serious
     - A clkdlybuf4s25_1 follows the clkdlybuf4s50_1 that holds PHI1 and PHI1E off after PHI2,
       which gives 0.35 ns at ff_cold.
     - clkgen bench with the MDAC, SA core and CMFB as loads (row clock_nonoverlap_amplify)
   * - D5
     - The SA DAC top-plate switches were regular-Vt devices with 0.16 V of overdrive at ss,
       −40 C, 1.62 V.
     - serious
     - They are lvt devices, 3.5 µm in two fingers, sized to the MDAC branch's time constant with
       the extracted top-plate wiring. The branch delays differ by 0.012 ns at ss_cold and 0.034 ns
       at tt, and the branch difference is 0.40 and 0.72 mV.
     - aperture bench (branch_delay_difference_ns and row branch_difference)
   * - D6
     - In the stability bench, with the summing nodes free, the first stage has a common-mode
       path through the tail's output resistance whose gain near DC is above one, which turned the
       local loop's low-frequency phase by 180° although the circuit settles normally. With only the
       feedback units tied, the summing nodes followed the outputs one to one at DC.
     - minor
     - The sampling units are tied to their end-of-PHI2 voltages as well, and the local loop is
       broken at the mirror drain.
     - stability bench (rows local_cm_loop_pm and local_cm_loop_sign)
   * - D7
     - Magic loads the cell that an earlier run left in its folder and paints over it, which
       hid the planted layout fault from LVS.
     - minor
     - The layout target empties build/layout before it draws.
     - layout fault in signoff/sa_core.toml
   * - D8
     - The offset search counted an unfinished regeneration inside the search as a failure, so
       nominal searches on the extracted core at ss_cold failed when a step landed within tens of µV
       of the flip point.
     - minor
     - Inside the search a step is decided by the sign of Q − QN, and only the bounds must give a
       full decision.
     - offset bench (row offset_searches)
   * - D9
     - On the extracted SA core the reference switch gates carry 14 to 40 fF of wiring, and the
       series hvt pull-up of nor2_1 took about 1.3 ns to turn the bit-2 REFN switches on at ss_hot.
       The conversion bench counted 4 decisions taken before the DAC settled at ss_cold, 14 at
       ss_hot and 3 at ff, 85 C, 1.62 V.
     - serious
     - Each gate has a kit NAND2 or NOR2 sized to its switches and wiring, the 4x cells for bit 2
       and the 2x cells for bits 1 and 0. No decision is taken early at ss_cold, ss_hot, tt,
       ff_cold or ff, 85 C, 1.62 V.
     - conversion bench at every corner and at the crossings (row unsettled_decisions)
   * - D10
     - The first decision of the extracted SA core took 3.23 ns at ss_cold against the plan's
       1.3 ns, because the comparator's latch nodes carried about 25 fF of wiring against 1 fF in
       the schematic.
     - serious
     - The comparator was redrawn as a compact block of three rows round two channels and resized.
       Three recorded attempts gave 2.90, 2.51 and 1.64 ns at ss_cold (tt 0.75 ns, ff_cold
       0.53 ns). The row needs about a quarter of the present wiring, a hand-drawn latch with
       shared diffusions. The conversion time is met with it (27.1 ns at ss_cold).
     - sa_core configuration (row decision_time, listed in signoff/pending with its best figure)
   * - D11
     - The routed SA control missed setup by 0.45 ns at ss_cold. Its falling-edge bank decoded a
       count made on READY rising, which had to settle within READY's high time.
     - serious
     - The falling-edge bank counts its own stores in thermometer code.
     - flow bench (row logic_setup_slack, 0.050 ns at ss_cold)
   * - D12
     - With the flow's per-path delays in the bridges, the request, a gate on READY, led the DAC
       bits by up to 2.1 ns at the slow corners, and the conversion bench counted 16 unsettled
       decisions at ss_cold and ss_hot, the case O4.
     - serious
     - REQ is high while the counts of stores and decisions agree, so it rises through the
       registers that switch the DAC and leads the bits by at most 0.87 ns across the slow corners.
       sa_delay's mirrors draw 1.75 µA in place of 2.5 µA, so the DAC has at least 2.1 ns and
       settles within 1.2 mV at ss_hot. The conversion then takes 37.9 ns at ss_cold against 40 ns.
     - conversion bench at every corner with the slow corners' delays, and at ff_cold with the
       fast corner's (rows unsettled_decisions, unsettled_decisions_fast_logic, conversion_time)
   * - D13
     - With the bridges carrying the routed logic's delays and the longer sa_delay, the SA
       branch's sample at ff_cold reads 0.085 ns earlier and the branch difference grows from
       1.0 mV to 7.1 mV. The other corners moved by less than 0.05 mV.
     - minor
     - Closed by R23. There was no drift. The bench read the SA sample at the first comparator
       clock's 50 % crossing, where the comparator's kickback had begun, so the figure depended on
       where the solver's time points fell on that edge. With the 1.1 pF units at ff_cold it reads
       1.96 mV at the 50 % crossing and 1.13 mV where the clock starts to rise, and in one
       conversion the top-plate difference moves by 2.6 mV between the two instants, while it moves
       by less than 0.01 mV in the 0.5 ns before the clock starts (``signoff sim``, aperture,
       2026-12-21).
     - aperture bench (row branch_difference)
   * - D14
     - The stability bench tied the feedback and CMFB capacitors through 1 MΩ to sources at 0 V
       during its transient as well, which drained the CMFB capacitors. The AC runs were then taken
       with the output common mode at 0.60 V at ss_cold, against 0.77 V in the step bench. The
       noise bench had the same ties.
     - minor
     - The ties are open in the transient and 1 MΩ to their end-of-PHI2 voltages in the AC and
       noise runs, as the sampling units' ties were. The margins moved by at most 6°, and the
       operating-point error fell from 3.8 mV to 0.02 mV or less.
     - stability bench at every corner (row stability_operating_point, 0.021 mV worst in the
       clean-clone CI run of commit f43ce4b); noise bench
   * - D15
     - With the 1.1 pF units the OTA's local first-stage common-mode loop had 53.3° at ff_cold
       against its 55° row. Above the first-stage pole its loop gain levels off near
       (4/N)·(1 + Cout/Cc), where N is the driver-to-sense ratio, so the heavier output load moved
       its crossover from 109 to 145 MHz, into the poles at SENSE, LOADBIAS and the cascodes.
     - serious
     - Sense ratio 1:20 with a driver of 20 fingers, Miller capacitors of 0.73 pF and nulling
       resistors of six squares (amplifier note). The local loop has 92.7° at ff_cold, and 74.4°
       at the crossing ff, −40 C, 1.98 V with high resistors.
     - stability bench at every corner (row local_cm_loop_pm)
   * - D16
     - With clkgen's output pairs scaled for the larger switches, the delay cell ahead of the PHI1
       splitter (clkdlybuf4s50_2) drove the wider pre-driver 0.14 ns slower, and PHI1 fell at
       2.11 ns at ss_cold, later than before.
     - minor
     - clkdlybuf4s18_2 in its place. The conversion takes 37.6 ns at ss_cold.
     - conversion bench at every corner (row conversion_time); clkgen bench

Review of the built stage and of the plan for margins
-----------------------------------------------------

The built stage and the plan's new section on margins and the drawn amplifier were reviewed by
reading its netlists, benches and waveforms and by short simulations. The findings below are
those of its first part: the DNL yield, the measurement of the branch difference, the residue
offset and CI time. R25, R27 and N1 to N4, on the decision loop, the compact SA core, the
crossings and the drawn blocks, are not fixed yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - The branch difference read the SA top plates at the first comparator clock's 50 %
       crossing, where the comparator's kickback had begun. One design read 2.01 mV and 7.14 mV at
       ff_cold in two clean-clone runs, and 0.99 mV when read 4 ns after PHI1E.
     - serious
     - The aperture bench reads the SA sample where the first comparator clock leaves 5 % of the
       supply, after the top plates have settled and before the kickback, and says so in the deck.
       D13 is closed with the waveform's figures.
     - aperture bench at every corner (row branch_difference, 0.82 to 1.12 mV in the clean-clone CI
       run of commit f43ce4b); pytest (kickback during the clock edge is left out, and a clock that
       never starts fails)
   * - R24
     - CI took 33.0 minutes of wall time and 223 CPU-minutes of user time on 8 cores, and a 2-core
       machine would need about 115 of its 120 minutes.
     - serious
     - CI is held to 150 CPU-minutes and 25 minutes on 8 cores. The ramp judges 26 levels, 15 and
       45 mV either side of each deciding threshold and at ±0.95 Vref (34 conversions a corner
       against 84), the start-up bench converts 12 times after the supply ramp against 16, and the
       agreement bench runs 20 levels in two segments against 32 in four. The threshold fault is
       still caught, every segment reading 205 mV.
     - clean-clone CI run of commit f43ce4b: 12.9 minutes and 82.3 CPU-minutes of user time
       (README, CI time); ``make fault-threshold``
   * - R26
     - The DNL-yield stretch row read 92 % under the kit's 2.8 % MIM statistic with 450 fF units.
     - serious
     - MDAC units of 1.1 pF (23.5 µm square), with the samplers, reference, VCM, feedback and
       top-plate switches scaled with them, the OTA's second stage re-biased for the 1.84 pF load
       (N7) and clkgen's drivers scaled (N6). The yield under 0.47 % is printed beside it.
     - model bench at every corner (row dnl_yield, 99.4 to 99.6 %, and 100 % under 0.47 %); step
       (0.26 mV worst), stability (78.8° worst) and aperture benches, same CI run
   * - R28
     - The residue offset (the OTA's lvt input pair, σ about 16 mV in the plan) and its share of a
       following stage's Vref/8 margin were stated nowhere.
     - minor
     - The error budget and the datasheet state the offsets of the mismatch run (−27.9 to
       +9.7 mV, σ 11.7 mV with the 1.1 pF units) and their 3σ of 35 mV, 28 % of a following
       stage's margin.
     - mismatch bench, 10 samples at tt (row mismatch_gain_part); error budget, Residue offset
   * - N5
     - Drawing more of the stage would take CI to about 255 CPU-minutes, about 130 minutes on 2
       cores.
     - serious
     - The ramp was cut first (20.6 CPU-minutes in the CI run against 78.8 in the run of commit
       53fe81e), and the cost of each change was measured before it landed: the step bench at tt
       took 6.2 CPU-seconds a conversion with the 1.1 pF units, and clkgen's larger drivers add 1.5
       to 2.8 % of time points to the stage benches (control note, Clock generator).
     - CI report of each clean-clone run (README, CI time)
   * - N6
     - The larger MDAC switches load PHI1B, PHI1 and PHI2B about twice as heavily, and clkgen's
       drivers were sized for about 0.3 pF of gates. With them PHI1B rose in 2.49 ns at ss_cold and
       the gap from PHI2 falling to PHI1 rising was 0.24 ns at ff_cold.
     - minor
     - clkgen's output pairs, pre-drivers and pass gates are scaled with the switch gates, and
       D16. PHI1B rises in 1.06 ns at ss_cold, and the gap is 0.517 ns at ff_cold.
     - clkgen bench at every corner (rows clock_nonoverlap_amplify, clock_nonoverlap_sample,
       clock_hold_for_next_stage, sampling_delay); conversion bench with both logic delay sets
   * - N7
     - A second stage re-biased by current alone leaves the CMFB's replica reference behind, and
       the output common mode would move 80 to 100 mV, which the OTA bench, forcing VCM, can't see.
     - minor
     - The driver (20 fingers), the sense ratio (1:20), the source fingers (16), VCMREF's replica
       (16.7 µA), the CMFB's hold capacitors (200 fF) and the output reset (21 units) were changed
       together. The step bench prints the output common mode where the residue is read.
     - step bench at every corner (output_cm_error_mv, 25.1 mV worst at ff_cold, printed without a
       row; row hold_excursion, 31.2 mV worst)

Review of the stage's dynamic linearity
---------------------------------------

A coherent full-scale sine through the whole stage on transistors showed that the stage fell well
short of its model, and the plan for the sampling network's dynamic linearity was then reviewed
with the stage's netlists and short decks. The findings and their fixes are below, with the
findings made while the fixes were built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R29
     - The stage's own SNDR at 1.9375 MHz and 0.95 Vref was 58.7 to 59.5 dB at tt, ss_hot and
       ff_cold and 66.3 dB at ss_cold, while the model gave the ENOB row 9.91 bits. The sampled
       delay was 0.13 ns longer at mid-scale than on average, because the lvt PMOS halves of the
       96 units on each pin stepped its capacitance from 7.85 to 11.8 pF. No row judged a moving
       input except the branch difference, in which both branches' delays cancel.
     - serious
     - Input samplers of their own (input_sampler): lvt PMOS of 4 µm a unit in place of 14 µm,
       and in the MDAC the NMOS in a deep n-well with both wells on the pin while tracking
       (well_switch), so neither half has body effect. The sweep bench predicts the sine from the
       delay curve at every corner and both supply ends, a transistor sine at tt runs in CI, and
       the model takes the delay curve from the sweep (MDAC note, Input samplers).
     - sweep bench at every corner (row sampling_network_sndr, 72.7 dB worst, ff_cold at 1.62 V);
       sine bench at tt (rows front_end_sndr, sweep_prediction, model_sine: 80.3 dB, 0.11 dB,
       0.05 dB); model bench (row enob, 9.86 to 9.90 bits), all in the clean-clone CI run of
       commit 937db05; make sine-corners (72.6 to 80.4 dB, stage note, Sine)
   * - R30
     - The ramp's threshold row read 30 mV at every corner, the spacing of its levels either side
       of each threshold, so the row's margin could not be read.
     - minor
     - Beside the bound the ramp prints each decision's comparator input at its comparator clock,
       referred to the input through the fitted attenuation, against Vin less that decision's
       threshold.
     - ramp bench at every corner (decision_error_mv, printed without a row: 6.7 mV worst, at
       ff_cold, in the CI run of commit 937db05)
   * - L1
     - The error depends on the supply, which the four corners pair only one way: ss at −40 C and
       1.98 V read 57.3 dB and ff at −40 C and 1.62 V 56.4 dB on transistors, and narrower PMOS
       halves alone left those two cases near 65 dB.
     - serious
     - The sweep bench runs both supply ends inside each corner's deck, and the row takes the
       worse. The crossings hold both cases (ss_cold_high, ff_cold_low) for the transistor sine.
     - sweep bench at every corner; make sine-corners
   * - L2
     - A delay range of 0.05 ns gives about 74 dB, not 66, and no width of the halves brought
       every case to 66 dB. The diagnosis was also off: the NMOS never turns off in range, and the
       PMOS turning on makes the step.
     - serious
     - The target is the SNDR that the delay curve gives over the sine, judged on the even part of
       the pin capacitance, and the fix changed the bodies as well as the widths (MDAC note,
       Input samplers, with each attempt and its figure).
     - sweep bench
   * - L3
     - Four transistor sines would cost about 27 CPU-minutes of CI.
     - serious
     - The sweep, which predicts the transistor sine, holds every corner in seconds. One
       transistor sine at tt runs in CI, in four segments side by side; the other corners and
       the supply ends are a make target with recorded results (stage note, Sine).
     - CI report (README, CI time)
   * - L4
     - An ENOB with an ideal 8-bit back end from 64 conversions moves by about ±0.35 bit with the
       sine's phase and a small offset.
     - serious
     - The sine bench prints the front end's SNDR, HD2, HD3 and SFDR and no ENOB. The ENOB row
       comes from the model's 4096-sample record with the delay curve.
     - sine bench; model bench (row enob)
   * - D17
     - The kit's well diodes (pw2dn, ps2dn and the n+ to p-well diode as a stand-in), drawn as the
       switched wells' junctions, voided the sweep's operating point at ss_cold at some levels
       and stopped the transient sine at the first sampling edge with a time step too small at the
       p-well.
     - minor
     - The wells' junctions are linear estimates (290 fF and 150 fF), and the sweep stops with an
       error when an operating point fails, because ngspice's ac then keeps the last plot.
     - sweep bench at every corner; sine bench
   * - D18
     - The sweep's lines in the run log were cut by ngspice's own notes, which go to the same log,
       so a level could be lost without an error.
     - minor
     - The deck writes its curve to a file of its own, and the reader requires an even grid of
       levels at each supply.
     - sweep bench; tests of the sweep reader
   * - D19
     - With the fixture's reltol of 2e-3 and 4 ns step bound the transistor sine at tt read
       78.8 dB where the sweep predicted 80.4 dB: its third harmonic agreed within 1.4 dB, and the
       rest was a floor near −82 dBc that moved with the time steps.
     - minor
     - The sine deck bounds its step at 2 ns. With reltol 1e-3 as well the run gave 80.4 dB and an
       HD3 of −81.0 dBc, as predicted, and the fixture's reltol with the 2 ns bound moves a
       segment's record by 13 µV rms from that (stage note, Sine).
     - sine bench at tt (row sweep_prediction)
   * - D20
     - The conversion bench read the SA top plates at each comparator clock's half-supply
       crossing. With the narrower SA samplers the first decision of the first conversion at
       ff_cold (950 mV) read 21.7 mV from its final value there, over Vref/64, although the top
       plates held within 0.1 mV from 2 ns to 5.5 ns after PHI1E: the difference was the
       comparator's own kickback on the clock edge.
     - minor
     - The conversion bench reads the top plates, and fits the SA attenuation, where each
       comparator clock starts to rise (5 % of the supply), as the aperture and ramp benches do.
       A DAC still settling is read earlier, so no unsettled decision can hide.
     - conversion bench at every corner (row unsettled_decisions); test of a kickback on the
       clock edge
   * - D21
     - Plain kit netlists hid the kit cells' layout capacitance. With it, sa_delay slowed and
       conversion took 41.4 ns at ss_cold.
     - minor
     - Benches take kit cells from their extracted layouts. Delay mirrors widened to 0.85 µm.
     - conversion bench (row conversion_time)
   * - D22
     - A full-scale input step near CLK rising couples into the held residue and misses the 3 mV
       row at ss_cold.
     - minor
     - The datasheet says when a stepped input may move.
     - none; no bench steps the input near CLK rising
