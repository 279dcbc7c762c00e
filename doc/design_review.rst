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
       the logic bench with the latch edge 20 ps either side of READY is not written yet
       (listed in signoff/pending)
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
     - measurement test of a known threshold offset; the planted 130 mV threshold fault is not
       built yet (listed in signoff/pending)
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
       The SA DAC's are still regular-Vt (14 µm), so the two branches' sampling time constants
       differ at ss_cold.
     - aperture bench at every corner (branch difference 1.76 mV worst, limit 15 mV); step bench
       at ss_cold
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
