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
     - nfet_01v8_lvt, 24 µm / 0.15 µm, 8 fingers
     - about 65 Ω at ss, −40 C, 1.62 V, where the body effect leaves 0.28 V of overdrive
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
