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
The figures below are from ``make crossings`` run on 2026-12-21 at commit 401dbf8, with the
extracted SA core. The offset bench ran without mismatch, so its figure is the systematic offset
of the core at that corner. ``none`` marks a figure that a run did not print.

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
     - 77.42
     - 83.99
     - 89.93
   * - stability
     - crossover_mhz
     - 32.26
     - 45.02
     - 45.39
   * - stability
     - pm_cm_deg
     - 95.92
     - 97.06
     - 100.5
   * - stability
     - pm_local_cm_deg
     - 86.64
     - 97.15
     - 63.79
   * - stability
     - op_error_mv
     - 2.53
     - 3.432
     - 0.8763
   * - clkgen
     - phi1e_fall_ns
     - 0.5307
     - 0.811
     - 0.4387
   * - clkgen
     - hold_margin_ns
     - 2.719
     - 2.672
     - 2.458
   * - clkgen
     - gap_phi2_phi1_ns
     - 0.5419
     - 1.135
     - 0.3562
   * - clkgen
     - gap_phi1_phi2_ns
     - 23.99
     - 23.32
     - 24.63
   * - offset
     - offset_mv
     - 5.737
     - -0.1221
     - -9.155
   * - offset
     - failed_searches
     - 0
     - 0
     - 0
   * - step
     - residue_error_mv
     - 0.6032
     - 0.1449
     - 0.1394
   * - step
     - hold_excursion_mv
     - 16.36
     - 36.06
     - 6.654
   * - step
     - missing_conversions
     - 0
     - 0
     - 0
   * - conversion
     - time_ns
     - 18.86
     - 27.06
     - 19.45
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
