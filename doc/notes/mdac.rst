MDAC
====

The MDAC is a flip-around switched-capacitor gain stage with three sampling units and one
feedback unit of 500 fF on each side (``xschem/mdac.sch``). During PHI1 all four units sample the
input on their bottom plates while the top plates, the summing nodes SUMP and SUMN, are held at
VCMI by an NMOS switch on PHI1E. PHI1E opens first and sets the sampling instant, shared with the
SA DAC. During PHI2 the feedback unit is switched across the OTA and each sampling unit goes to
REFP, REFN or VCM by the thermometer code, so that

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
     - cap_mim_m3_1, 14.85 µm × 14.85 µm (500 fF)
     - 2 pF per side sets kT/C at 64 µV rms differential, and equal units set the gain of 4
   * - Input samplers
     - sampler, units = 10
     - ten times the 50 fF unit of the SA DAC, so both branches have the same R·C
   * - Feedback switch
     - sampler, units = 10, on PHI2
     - 0.1 ns with 500 fF, far inside the loop bandwidth
   * - REFP switch
     - pfet_01v8, 8 µm / 0.15 µm
     - about 0.4 kΩ from 1.3 V, 0.2 ns with one unit
   * - REFN switch
     - nfet_01v8, 4 µm / 0.15 µm
     - about 0.3 kΩ to 0.3 V
   * - VCM switch
     - sampler, units = 4
     - VCM sits at mid-supply, where both halves of the gate are needed
   * - Top-plate switch
     - nfet_01v8_lvt, 12 µm / 0.15 µm, 4 fingers
     - 131 Ω at ss, −40 C, 1.62 V with VCMI at 0.53 V; no wider, because its channel charge sets a gain error (see below)
   * - Output reset
     - sampler, units = 16, on PHI2B
     - holds the output within 50 mV of VCM against the OTA's current between amplify phases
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
they move 36 mV at ss_cold and 28 mV at ss_hot (step bench, one corner each).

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

The switch is now 12 µm. That halves its charge and still gives 131 Ω at ss, −40 C, 1.62 V. The
VCMI level also follows the supply now (see the amplifier note), which lowers the gate overdrive
at 1.98 V by a further 0.19 V. With both changes the step bench gives:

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

The ss_cold figure is read 0.5 ns before PHI2 crosses half the supply. There the output reset
has already started to close, because PHI2B leads PHI2 on its slow edge. From 40 ns to 1 ns
before that crossing the residue stays within 0.02 mV of its ideal value. The reading moves
with the measurement instant, not with the MDAC.

The narrower switch lengthens the MDAC branch's time constant at the sampling instant to about
0.36 ns at ss_cold, against about 0.16 ns for the SA branch. At 1.9 MHz and full scale the
0.2 ns difference is worth about 2.4 mV of branch difference.
