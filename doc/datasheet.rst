gangsample-frontend datasheet
=============================

gangsample-frontend is the first stage of a 10-bit, 4 MS/s pipelined ADC on SKY130. On each
falling edge of CLK it samples the differential input twice at the same instant, once on the
capacitive DAC of a 3-bit asynchronous successive-approximation sub-ADC and once on a flip-around
MDAC, so it needs no separate sample-and-hold. The sub-ADC resolves a code D from −3 to +3 in three
decisions, and the MDAC then amplifies the residue

    OUTP − OUTN = 4·(INP − INN) − D·(REFP − REFN)

into 1 pF on each output. The thresholds lie at ±Vref/8, ±3Vref/8 and ±5Vref/8, half a step off
the binary grid, so the residue stays within ±Vref for any decision error below Vref/8 and the
back end corrects the code digitally.

Block diagram
-------------

::

    CLK ──► clkgen ──► PHI1E, PHI1, PHI2 ──────────────────────────────────┐
              ▲ DONE                                                       │
    INP ─┬──► sa_core: samplers ─► sa_dac ─► comparator ─► READY, DEC       │
    INN ─┤                  ▲                                 │             │
         │                  └── DAC bits ◄── sa_ctrl ◄── sa_delay ◄── REQ    │
         │                                     │ D[2:0], DONE, thermometer │
         └──► samplers ─► mdac ─► ota + cmfb ─► OUTP, OUTN (1 pF each) ◄───┘
    REFP, REFN, VCM ─► sa_dac, mdac, cmfb      IBIAS ─► bias ─► ota, cmfb, sa_delay, VCMI

The blocks are:

- clkgen makes the sampling phase PHI1E, the input phase PHI1 and the amplify phase PHI2 from CLK
  and DONE, and holds PHI2 until a following stage on inverted CLK has sampled the residue.
- sa_core holds the bottom-plate samplers, a binary MIM DAC of 50 fF units with its half-step
  offset, and a StrongARM comparator. It is drawn and extracted.
- The input samplers of both branches are transmission gates with narrow lvt PMOS halves. In the
  MDAC their NMOS sit in a deep n-well, and each pin's wells follow the pin while tracking, so
  the pin's capacitance and the samplers' resistance hardly move with the input level and the
  stage holds a moving input with the same delay at every level.
- sa_ctrl is the synthesised control, routed by the kit's stock OpenROAD flow. It runs a
  four-phase handshake with the comparator, and sa_delay gives the DAC time to settle after each
  request.
- mdac is the flip-around MDAC, three sampling units and one feedback unit of 1.1 pF on each side,
  sized for the DNL yield under the kit's larger MIM mismatch statistic.
- ota is a two-stage Miller OTA with a local first-stage common-mode loop, and cmfb its
  switched-capacitor common-mode feedback.
- bias makes every bias from IBIAS and VCMI, the top-plate reset level, from like resistors.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V
     - one supply for every block
   * - INP, INN
     - input
     - VCM ± 0.5 V
     - differential input, ±1 V full scale
   * - REFP, REFN
     - input
     - 1.3 V, 0.3 V
     - Vref = REFP − REFN = 1 V
   * - VCM
     - input
     - 0.8 V
     - input, reference and output common mode
   * - IBIAS
     - input
     - 10 µA
     - pushed into a diode-connected NMOS
   * - CLK
     - input
     - 4 MHz, 50 %
     - high tracks, the falling edge samples
   * - RSTN
     - input
     - low for two cycles at start
     - clears the SA control
   * - OUTP, OUTN
     - output
     - VCM ± 0.5 V
     - residue into 1 pF each
   * - D2, D1, D0
     - output
     - two's complement
     - −3 to +3, valid while DONE is high
   * - DONE
     - output
     -
     - high from the end of the conversion to the next tracking phase

Operating conditions
--------------------

The stage is signed off at four corners of process, supply and temperature, with the kit's
resistor and capacitor corners following the process.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.62 V
     - −40 C
     - high
   * - ss_hot
     - slow
     - 1.62 V
     - 85 C
     - high
   * - ff_cold
     - fast
     - 1.98 V
     - −40 C
     - low

Drive the input through at most 200 Ω in each leg and the references through at most 50 Ω, with CLK
edges of about 1 ns. Step the input only after a following stage has sampled the residue, d after
CLK rises. A fast input edge near the rising edge of CLK couples into the held residue. Load each
output with the following stage, 1 pF. The benches load each of D2, D1, D0 and DONE with one logic
input, a kit buf_1, and 10 fF of wire.

Timing
------

Every time below is measured from CLK falling at the stage's pins.

.. list-table::
   :header-rows: 1

   * - Event
     - Time
     - Source
   * - PHI1E falls and both branches sample (d)
     - 0.48 ns (ff_cold) to 0.89 ns (ss_cold)
     - clkgen bench
   * - The source is held as it was before PHI1E falls (aperture delay)
     - 1.66 ns (ff_cold) to 2.30 ns (ss_hot) before PHI1E falls, within 0.08 ns at every
       level of the input
     - aperture bench
   * - DONE rises with D settled at the MDAC switches (conversion time)
     - at most 38.6 ns (ss_cold)
     - conversion bench
   * - D2, D1, D0 valid
     - from DONE rising to PHI1 rising
     -
   * - PHI2 falls, the residue is held until then with the input still
     - at least 2.05 ns after a following stage samples, CLK rising + d + 0.5 ns
     - clkgen bench

A following stage runs on inverted CLK and samples the residue d after CLK rises. Its own PHI1E
falls between 0.48 and 0.89 ns after CLK rises, and this stage holds its residue until at least
2.05 ns after CLK rising + d + 0.5 ns at every corner. Read the residue there, as every bench
does. The aperture delay is common to both branches, so it only shifts the sampling instant.

Performance
-----------

Every figure comes from the clean-clone CI run named below, unless its source says otherwise. In the
whole-stage benches the SA core is its extracted layout (capacitance only) and every other block is
its schematic with estimated wire loads, with each kit cell outside the SA core extracted from the
kit's layout of the cell. Model figures come from the Python model, whose parameters
are taken from block runs at the same corner. The noise figures are estimates from ``.noise``,
because ngspice has no periodic noise analysis.

.. list-table:: Figures of the clean-clone CI run of commit 86204da, worst corner
   :header-rows: 1
   :widths: 34 18 24 24

   * - Figure
     - Limit
     - Value
     - Source
   * - Conversions that fail (8 levels, every corner)
     - 0
     - 0
     - stage bench, extracted SA core
   * - Residue error, full-scale step
     - at most 3 mV
     - 0.32 mV (ss_hot)
     - step bench, extracted SA core
   * - Threshold error over the ramp
     - at most 125 mV
     - 30 mV, the step across a threshold
     - ramp bench, extracted SA core
   * - Largest residue over the ramp
     - at most 1000 mV
     - 800 mV (ff_cold)
     - ramp bench, extracted SA core
   * - Comparator offset σ, untrimmed
     - at most 15 mV
     - 6.11 mV (ss_hot, 30 samples)
     - offset bench, extracted SA core alone
   * - Branch difference, 1.9 MHz full-scale sine
     - at most 15 mV
     - 1.86 mV (ss_cold), 0.71 to 1.11 mV elsewhere
     - aperture bench, extracted SA core
   * - Conversion time, DONE with D settled
     - at most 40 ns
     - 38.6 ns (ss_cold)
     - conversion bench, extracted SA core
   * - Decisions before the DAC settled within Vref/64
     - 0
     - 0, also with the fast-corner logic delays
     - conversion bench, extracted SA core
   * - First decision of the SA core alone, 1 mV over the threshold
     - at most 1.3 ns
     - 1.63 ns (ss_cold), missed; 0.75 ns at tt
     - decision bench, extracted SA core
   * - Amplify loop phase margin
     - at least 70° (design), 55° (limit)
     - 78.9° (ff_cold)
     - stability bench, schematic
   * - Amplify loop crossover
     - at least 17.6 MHz
     - 23.9 MHz (ss_hot)
     - stability bench, schematic
   * - Common-mode loop phase margin
     - at least 55°
     - 97.7° (ff_cold)
     - stability bench, schematic
   * - OTA first-stage common-mode loop phase margin
     - at least 55°
     - 93.3° (ff_cold)
     - stability bench, schematic
   * - OTA gain, outputs at 0.3 V and 1.3 V
     - at least 74 dB
     - 89.4 dB (ss_cold)
     - ota bench, schematic
   * - Supply power at 1.8 V
     - at most 4 mW
     - 1.46 mW (tt)
     - power bench, extracted SA core
   * - Start-up after the supply ramp
     - at most 8 cycles
     - 0 cycles
     - startup bench, extracted SA core
   * - Output distance from VCM while the code is formed
     - at most 50 mV
     - 22.7 mV (ss_cold)
     - step bench, extracted SA core
   * - Mismatch gain part, 10 samples at tt
     - at most 3 mV
     - 0.21 mV
     - mismatch bench, extracted SA core
   * - Residue offset, 10 mismatch samples at tt
     - stated
     - −15.8 to +9.8 mV, σ 8.8 mV; the model's 3σ of 32 mV is 25 % of a following stage's Vref/8
       margin
     - mismatch bench, extracted SA core; error budget, Residue offset
   * - Hold after a following stage samples
     - at least 1 ns
     - 2.05 ns (ff_cold)
     - clkgen bench, schematic
   * - Sampling delay d, CLK falling to PHI1E falling
     - 0.4 to 1 ns
     - 0.48 to 0.89 ns
     - clkgen bench, schematic
   * - Model against the transistors over the ramp
     - at most 1.5 mV
     - 0.077 mV (tt)
     - agreement bench, model and transistors
   * - ENOB at 1.9 MHz, ideal 8-bit back end
     - at least 9.3 bits (stretch)
     - 9.87 bits (ss_cold), with the sampled delay's level dependence
     - model bench
   * - Share of 1000 draws with |DNL| < 0.5 LSB and no missing code
     - at least 99 % (stretch)
     - 99.4 % (ss_hot) with the kit's 2.8 %/√µm² MIM statistic; 100 % with 0.47 %
     - model bench
   * - Sine SNDR predicted from the input network's delay curve, 1.62 V and 1.98 V
     - at least 66 dB
     - 72.7 dB (ff_cold at 1.62 V)
     - sweep bench, input network with the extracted SA core
   * - Front-end SNDR of the 1.9375 MHz sine on transistors
     - at least 66 dB
     - 80.0 dB (tt)
     - sine bench, extracted SA core
   * - Sweep's prediction against the transistor sine
     - at most 1 dB
     - 0.39 dB (tt)
     - sine bench
   * - Model's sine SNDR against the transistors
     - at most 1.5 dB
     - 0.003 dB (tt)
     - sine bench, model and transistors
   * - Decision error over the ramp, comparator input against Vin less the threshold
     - printed
     - 6.6 mV (ff_cold), 4.1 to 5.3 mV elsewhere
     - ramp bench, extracted SA core
   * - SA control bench, failed checks
     - 0
     - 0
     - logic bench, Icarus
   * - SA control outputs unknown after reset
     - 0
     - 0
     - logic bench, Icarus
   * - SA control setup and hold slack, 5 % derate
     - at least 0
     - 0.050 ns and 0.237 ns
     - flow bench, routed SA control
   * - SA control routing and DRC violations
     - 0
     - 0
     - flow bench, routed SA control
   * - Residue path noise, referred to the input
     - 
     - 112 to 138 µV rms, an estimate
     - noise bench, schematic, ``signoff sim`` of 2026-12-21 (noise note)
   * - Decision path noise and kickback, 3σ
     - 
     - 2.5 mV (ff_cold), an estimate
     - noise and kickback benches, commit 8bddf29

Dynamic performance
~~~~~~~~~~~~~~~~~~~

The stage holds a moving input with a delay that hardly depends on the input's level, so a sine
through the front end keeps its shape. The figures below read each conversion as
(D·Vref + residue)/4 where a following stage samples, for a coherent sine of 0.95 Vref at
1.9375 MHz (31 cycles in 64 conversions). The sweep bench predicts the SNDR from the input
network's delay curve at both supply ends inside each corner:

.. list-table:: Predicted from the sweep bench, clean-clone CI run of commit 86204da
   :header-rows: 1

   * - Corner
     - Supply
     - SNDR
     - HD3
     - Delay spread over ±0.95 V
   * - tt
     - 1.62 V
     - 76.7 dB
     - −80.6 dBc
     - 58 ps
   * - tt
     - 1.80 V
     - 80.4 dB
     - −81.0 dBc
     - 29 ps
   * - tt
     - 1.98 V
     - 75.3 dB
     - −75.4 dBc
     - 47 ps
   * - ss_cold
     - 1.62 V
     - 72.8 dB
     - −76.7 dBc
     - 70 ps
   * - ss_cold
     - 1.98 V
     - 78.4 dB
     - −81.5 dBc
     - 28 ps
   * - ss_hot
     - 1.62 V
     - 77.8 dB
     - −98.9 dBc
     - 47 ps
   * - ss_hot
     - 1.98 V
     - 77.8 dB
     - −78.0 dBc
     - 33 ps
   * - ff_cold
     - 1.62 V
     - 72.7 dB
     - −73.5 dBc
     - 76 ps
   * - ff_cold
     - 1.98 V
     - 72.8 dB
     - −72.9 dBc
     - 63 ps


The transistor sine, 64 conversions through the whole stage, at the four corners and at the other
supply end of both cold corners (``make sine-corners`` at commit 39af266, stage note, Sine):

.. list-table:: Transistor sine, front end
   :header-rows: 1

   * - Corner
     - Supply
     - SNDR
     - HD2
     - HD3
     - Sweep's prediction
   * - tt
     - 1.80 V
     - 80.4 dB
     - −114.4 dBc
     - −81.0 dBc
     - 80.4 dB
   * - ss_cold
     - 1.62 V
     - 72.6 dB
     - −109.7 dBc
     - −77.2 dBc
     - 72.8 dB
   * - ss_hot
     - 1.62 V
     - 77.4 dB
     - −114.6 dBc
     - −96.6 dBc
     - 77.8 dB
   * - ff_cold
     - 1.98 V
     - 72.9 dB
     - −117.7 dBc
     - −72.9 dBc
     - 72.8 dB
   * - ss, −40 C
     - 1.98 V
     - 78.6 dB
     - −138.5 dBc
     - −81.7 dBc
     - 78.4 dB
   * - ff, −40 C
     - 1.62 V
     - 72.7 dB
     - −110.3 dBc
     - −73.5 dBc
     - 72.7 dB

In the CI run of commit 86204da the sine at tt reads 80.04 dB, HD3 −81.0 dBc, and the model 80.04 dB
at the same instants. With an ideal 8-bit back end the model gives an ENOB of 9.87 to 9.89 bits at
the four corners, from its 4096-sample record with the delay curve of its corner. An ENOB from the
64 transistor conversions is not given, because it moves by about ±0.35 bit with the sine's phase.

.. image:: img/sine_spectrum.png
   :width: 70%

The transistor sine's spectrum at tt, 64 conversions.

.. image:: img/pin_capacitance.png
   :width: 70%

One input pin's capacitance against its level at tt with the tracking phase held, from the sweep
bench. The first input samplers stepped it from 7.85 pF at 0.3 V to 11.8 pF above 1.05 V.

Curves
------

.. image:: img/residue_transfer.png
   :width: 70%

The residue against the input over the ramp at tt: every conversion lies on the ideal transfer, and
the residue stays inside ±Vref.

.. image:: img/step_settling.png
   :width: 70%

The differential output over three full-scale conversions of the step bench at tt. The output is
held at VCM while the code is formed and settles to ±Vref in PHI2.

.. image:: img/offset_histogram.png
   :width: 70%

The comparator offset of 30 mismatch samples at each slow corner, on the extracted SA core.

.. image:: img/enob_spectrum.png
   :width: 70%

The model's output spectrum for a 1.9 MHz sine at ss_cold, with an ideal 8-bit back end.

.. image:: img/dnl_histogram.png
   :width: 70%

The worst DNL of 1000 model draws at tt under both MIM matching statistics of the kit.

.. image:: img/sa_core.png
   :width: 60%

The SA core as drawn, 150 µm × 160 µm.

``doc/img/curves.py`` draws these five curves and the two of Dynamic performance from the run's
folder (``python3 doc/img/curves.py build/signoff/gangsample/spec``; the PNGs here come from the
clean-clone CI run of commit 86204da), and ``doc/img/layout_png.py`` draws the layout from
``build/layout/sa_core.gds``.

Limitations
-----------

- The first decision of the SA core alone takes 1.63 ns at ss_cold against 1.3 ns. Three layout
  attempts are recorded in the SA branch note. The stage's conversion time is met with it.
- The conversion takes 38.6 ns at ss_cold against the 40 ns limit.
- The MDAC, OTA, CMFB, bias, clock generator and sa_delay are simulated as schematics with
  estimated wire loads, and the kit cells in them from the kit's layouts of the cells. Only the SA
  core is drawn.
- Noise figures are estimates from ``.noise`` at a held operating point plus the sampled kT/C. The
  model adds the comparator's noise at its budget (10 mV at 3σ), well above the 0.13 mV rms
  estimate.
- The residue offset, −15.8 to +9.8 mV in the ten mismatch samples (σ 8.8 mV, and 10.6 mV from
  the model), is the amplifier's input offset times 1/β, about 4.1. It is the same for every code,
  so the back end sees an offset of the converter, and a following stage absorbs it in its
  redundancy at the cost of 25 % of its Vref/8 margin at the model's 3σ. Storing the offset in PHI1
  is not built.
- The ramp's threshold figure is a bound: it reads 30 mV while every threshold lies within 15 mV
  of its place, 45 mV up to 45 mV, and at least 205 mV beyond, where the ramp has no level. The
  ramp also prints each decision's error at its comparator clock, 6.6 mV at worst.
- The MDAC's input samplers are schematic, with linear estimates of their switched wells'
  junctions (290 fF and 150 fF a pin). The kit's well diodes at −40 C void the sweep's operating
  point, so their voltage dependence is left out until the MDAC is drawn and extracted.

The error budget of the decisions is in ``doc/error_budget.rst``, and each block's design note is
in ``doc/notes/``.
