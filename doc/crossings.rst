Crossings
=========

The four corners of the sign-off hold the specification's ranges at their usual pairings: slow
devices with low supply and slow passives, fast devices with high supply and fast passives. The
crossings pair them the other way. Each block's shortest bench and the step bench were run once at
each crossing, outside CI, with ``make crossings``, which runs

::

   signoff sim crossings/crossings.toml BENCH --corner CORNER --samples 0

for every bench and corner below and leaves each run's log in ``build/crossings/``. The
configuration ``crossings/crossings.toml`` includes the stage's sign-off configuration, so the
benches, the extracted SA core and every row are the same as in CI. Mismatch is not drawn.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ff_hot_low
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_passives_low
     - ss
     - 1.62 V
     - −40 C
     - low
   * - ff_passives_high
     - ff
     - 1.98 V
     - −40 C
     - high

Slow and cold at low supply (ss, −40 C, 1.62 V) and fast and cold at high supply (ff, −40 C,
1.98 V) are the sign-off corners ss_cold and ff_cold, whose figures are those of the CI run in the
README.

Results
-------

Every row of the sign-off configuration that these benches print is met at all three crossings.
The figures below are from ``make crossings`` run on 2026-12-21 at commit 86204da, with the
extracted SA core and the kit cells outside it extracted from their layouts. The offset bench ran
without mismatch, so its figure is the systematic offset of the core at that corner. The
conversion bench also ran with the fast corner's logic delays at each crossing, and counted no
unsettled decision (18.69 to 29.52 ns).

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
   * - ota
     - gain_low_db
     - 75.52
     - 89.22
     - 92.33
   * - ota
     - gain_high_db
     - 75.52
     - 89.22
     - 92.33
   * - ota
     - unsaturated_devices
     - 0
     - 0
     - 0
   * - stability
     - pm_amplify_deg
     - 78.26
     - 84.17
     - 90.08
   * - stability
     - crossover_mhz
     - 27.58
     - 38.79
     - 36.63
   * - stability
     - pm_cm_deg
     - 96.62
     - 95
     - 101
   * - stability
     - pm_local_cm_deg
     - 97.14
     - 102.6
     - 75.24
   * - stability
     - op_error_mv
     - 0.003878
     - 0.006857
     - 0.00281
   * - clkgen
     - phi1e_fall_ns
     - 0.5859
     - 0.8869
     - 0.477
   * - clkgen
     - hold_margin_ns
     - 2.873
     - 2.936
     - 2.553
   * - clkgen
     - gap_phi2_phi1_ns
     - 0.9769
     - 1.998
     - 0.6344
   * - clkgen
     - gap_phi1_phi2_ns
     - 25.1
     - 24.68
     - 25.25
   * - offset
     - offset_mv
     - 5.981
     - 0.8545
     - -5.249
   * - offset
     - failed_searches
     - 0
     - 0
     - 0
   * - step
     - residue_error_mv
     - 0.713
     - 0.1738
     - 0.1032
   * - step
     - hold_excursion_mv
     - 11.84
     - 22.75
     - 4.099
   * - step
     - missing_conversions
     - 0
     - 0
     - 0
   * - conversion
     - time_ns
     - 28.03
     - 38.58
     - 29.02
   * - conversion
     - unsettled_decisions
     - 0
     - 0
     - 0
   * - conversion
     - late_code_moves
     - 0
     - 0
     - 0

Supply ends of the cold corners
-------------------------------

The input samplers' turn-on moves with the supply, which the four corners pair only one way, so
the configuration also holds the cold corners at their other supply end: ss_cold_high (ss, −40 C,
1.98 V, high passives) and ff_cold_low (ff, −40 C, 1.62 V, low passives). ``make sine-corners``
runs the transistor sine there and at the four corners, and the sweep bench holds both supply ends
inside every corner in CI. At commit 39af266 the sine read 78.6 dB at ss_cold_high and 72.7 dB at
ff_cold_low, against 57.3 dB and 56.4 dB with the first input samplers (stage note, Sine). The
blocks' shortest benches were not run at these two corners.

Failures met at the crossings
-----------------------------

The OTA first gave 71.2 dB at ff, 85 C, 1.62 V, below the 74 dB that its gain rows hold at ss_cold.
The cascode bias tap was moved, and it now gives 75.5 dB there (amplifier note).

The first crossing run of the conversion bench on the extracted SA core (2026-12-20, commit
d29debc with the first layout) counted 3 decisions taken before the DAC settled at ff_hot_low and
1 at ss_passives_low. The same fault showed at ss_cold and ss_hot, and its cause was the slow
gates of the reference switches. Their drivers are now sized to their load (design review, D9),
and the conversion bench counts no unsettled decision at any corner or crossing.
