Timing and SA control
=====================

The stage is timed by two cells. The clock generator (clkgen) turns CLK and DONE
into the sampling, tracking and amplify phases. The SA control (sa_ctrl) runs the
three asynchronous decisions of the sub-ADC and hands the code to the MDAC. This
note covers both, and the co-simulation wrapper that brings sa_ctrl into the
ngspice transient.

Clock generator
---------------

clkgen is a transistor cell in ``xschem/clkgen.sch``. Kit standard cells form the
phase logic and cells of its own form the output drivers. The benches simulate the
kit cells from the kit's layouts of them, with their junctions and wiring.

The logic has three sources. ``early`` is high while CLK is high and PHI2 is low,
and becomes PHI1E. ``late`` is ``early`` through a delay cell and becomes PHI1, so
PHI1 always falls after PHI1E and the input switches open after the top-plate
switches (bottom-plate sampling). ``amplify_n`` is low while a held copy of CLK is
low, DONE is high and PHI1 is low, and becomes PHI2. The PHI2 that enters the
``early`` gate passes through two delay cells first, which set the non-overlap
between PHI2 falling and PHI1E rising. Because ``early`` depends only on CLK and
PHI2, the next CLK rising edge restarts tracking even when DONE never comes.

PHI2 must stay high until a following stage on inverted CLK has sampled the
residue. That stage's PHI1E falls d after CLK rises, where d is the delay from CLK
falling to PHI1E falling, and PHI2 must fall no earlier than CLK rising + d +
1.5 ns. The CLK input of the PHI2 gate is therefore held by a starved stage
(``clk_late``). A W 0.42 / L 2 µm PMOS charges a 3 × 3 µm MIM capacitor after CLK
rises, and an inverter restores the edge. The NMOS resets the node within 0.3 ns
when CLK falls, so PHI2 can still rise as soon as DONE does. The hold is shortest
at ff, −40 C, 1.98 V, where the PMOS is strongest and the capacitor smallest.

Each source feeds a splitter that makes the phase and its complement. One branch
has two inverters. The other has an always-on pass gate and one inverter, and the
pass gate is sized so that both branches have about the same delay. The two
output inverters of a splitter are equal, except in the PHI1 splitter, where
PHI1B carries 1.6 times the load of PHI1 and its inverter is a tenth wider.

.. list-table:: clkgen ports, in netlist order
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     -
   * - CLK
     - input
     - 4 MHz, high tracks, the falling edge samples
   * - DONE
     - input
     - end of conversion from sa_ctrl, starts PHI2
   * - PHI1, PHI1B
     - output
     - input switches of the samplers (tracking)
   * - PHI1E, PHI1EB
     - output
     - top-plate switches of both branches (the sampling instant)
   * - PHI2, PHI2B
     - output
     - MDAC reference and reset switches (amplify)

.. list-table:: clkgen devices
   :header-rows: 1

   * - Instance
     - Size
     - Reason
   * - x1
     - inv_2
     - buffers CLK and restores the 1 ns edge from the 50 Ω source
   * - x2
     - nor2_4
     - forms ``early`` and drives a splitter and the delay cell
   * - x3
     - clkdlybuf4s18_2
     - PHI1 falls 0.92 ns after PHI1E at ss_cold and 0.50 ns at ff_cold
   * - x4
     - nand3_2
     - forms ``amplify_n``
   * - x5, x8
     - clkdlybuf4s50_1, clkdlybuf4s25_1
     - hold PHI1 and PHI1E off after the loaded PHI2 falls, 0.53 ns at ff_cold
   * - Mh1
     - W 0.42 / L 2 µm
     - charges ``hold_n`` slowly, PHI2 falls 2.9 ns after CLK rises at ff_cold
   * - Mh2
     - W 1 / L 0.15 µm
     - resets ``hold_n`` within 0.3 ns
   * - Ch
     - cap_mim_m3_1, 3 × 3 µm
     - sets the hold with Mh1
   * - x6
     - inv_2
     - restores the edge of ``hold_n`` as ``clk_late``
   * - Me1, Me2 and Ma1, Ma2
     - W 2 / 4 µm
     - pre-drivers of the PHI1E and PHI2 splitters, fan-out of 8 into the output pair
   * - Ml1, Ml2
     - W 2.25 / 4.5 µm
     - pre-driver of the PHI1 splitter, fan-out of 8 into the PHI1 pair
   * - Me3, Me4 and Ma3, Ma4
     - W 1 / 10 µm
     - pass gates, PHI1EB within 60 ps of PHI1E and PHI2 within 0.12 ns of PHI2B at ss_cold
   * - Ml3, Ml4
     - W 1.4 / 14 µm
     - pass gate, PHI1B crosses mid-supply 0.34 ns after PHI1 at ss_cold
   * - Me5 to Me8
     - W 16 / 32 µm, 8 fingers
     - PHI1E (0.09 pF) with a 0.10 ns falling edge at ss_cold, and PHI1EB at the same size
   * - Ml5, Ml6
     - W 18 / 36 µm, 9 fingers
     - PHI1 (1.6 pF) with edges of 0.36 and 0.80 ns at ss_cold
   * - Ml7, Ml8
     - W 20 / 40 µm, 10 fingers
     - PHI1B (2.5 pF) with edges of 1.06 and 0.69 ns at ss_cold
   * - Ma5 to Ma8
     - W 16 / 32 µm, 8 fingers
     - PHI2B (0.76 pF) and PHI2 (0.72 pF) with edges of 0.55 ns or less at ss_cold

Each phase line carries a 20 fF wire estimate inside the cell.

The testbench ``benches/clkgen.sp`` loads the cell with the blocks that it drives
in the stage: the MDAC, the SA core and the CMFB, with their other inputs held at
DC. DONE comes from a source through 200 Ω, 26 ns after each CLK fall. Edges are
timed at half the supply from the CLK crossing. The two gaps are taken between 10 %
and 90 % crossings, so that both switches are off, and each is the smaller of the
gap between the phases and the gap between their complements. hold_margin_ns is
the time from a following stage's sampling instant, CLK rising + d + 0.5 ns, to
PHI2 falling, and must be at least 1 ns. The bench also prints the 10 to 90 % edge
of every loaded phase in both directions (``phi1b_rise_edge_ns`` and the like),
which no row judges.

.. list-table:: clkgen timing, clean-clone CI run of commit 86204da, schematic with the kit cells from their layouts (ns)
   :header-rows: 1

   * - Figure
     - Reference edge
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - phi1e_fall_ns
     - CLK falling
     - 0.611
     - 0.887
     - 0.797
     - 0.479
   * - phi1_fall_ns
     - CLK falling
     - 1.373
     - 1.962
     - 1.926
     - 1.025
   * - phi2_rise_ns
     - CLK falling
     - 26.81
     - 27.09
     - 27.26
     - 26.53
   * - phi2_fall_ns
     - CLK rising
     - 3.903
     - 4.322
     - 4.181
     - 3.032
   * - phi1_rise_ns
     - CLK rising
     - 6.019
     - 7.756
     - 7.373
     - 4.595
   * - phi1e_rise_ns
     - CLK rising
     - 5.256
     - 6.551
     - 6.246
     - 3.992
   * - gap_phi2_phi1_ns
     - PHI2 falling
     - 0.995
     - 1.998
     - 1.602
     - 0.657
   * - gap_phi1_phi2_ns
     - PHI1 falling
     - 25.08
     - 24.68
     - 24.81
     - 25.25
   * - hold_margin_ns
     - following stage's sample
     - 2.792
     - 2.936
     - 2.884
     - 2.053

Loaded with the real switch gates, PHI2 falls more slowly than it did against the
estimated loads of the first bench, and one clkdlybuf4s50_1 left only 0.24 ns
between PHI2 falling and PHI1 rising at ff_cold. A clkdlybuf4s25_1 was added in
series, which gave 0.35 ns there.

Drivers
~~~~~~~

Each output pair is sized for the charge that its line moves in one edge. The
table gives that charge over VDD at tt, wire estimate included. It was taken by
running the clkgen bench's deck from a signoff run folder in ngspice, with the
kit's ``spinit`` and a 0 V source in series with each output (2026-12-21). The
PMOS halves of the samplers are only partly inverted between the input level and
either rail, so the load of PHI1B is about a third of the gate-oxide capacitance
of its devices. The 8 / 16 µm pairs of the first cut were noted as sized for about
0.3 pF of gates, while they drove up to 1.37 pF with the 450 fF units.

.. list-table:: Phase loads at tt, charge of one edge over VDD (pF)
   :header-rows: 1

   * - Line
     - Gates it drives
     - 450 fF units
     - 1.1 pF units
   * - PHI1E
     - top-plate switches of both branches
     - 0.063
     - 0.092
   * - PHI1EB
     - none
     - 0.019
     - 0.019
   * - PHI1
     - sampler NMOS, SA reference gates
     - 0.89
     - 1.59
   * - PHI1B
     - sampler PMOS, SA reference gates, x4
     - 1.37
     - 2.54
   * - PHI2
     - feedback and output-reset samplers, code gates, CMFB
     - 0.55
     - 0.72
   * - PHI2B
     - feedback and output-reset samplers, CMFB
     - 0.48
     - 0.76

The pairs are sized so that every edge at the switches is at least as fast at
ss_cold as it was with the 450 fF units. The table compares the three states with
the same bench. The first two columns come from copies of commits 4e70503 and
f1bd935 with this bench in place of their own.

.. list-table:: 10 to 90 % edges at ss_cold, ``signoff sim signoff/gangsample.toml clkgen --corner ss_cold``, 2026-12-21 (ns)
   :header-rows: 1

   * - Edge
     - 450 fF units, 8 / 16 µm pairs
     - 1.1 pF units, 8 / 16 µm pairs
     - 1.1 pF units, this design
   * - PHI1E falling
     - 0.107
     - 0.109
     - 0.095
   * - PHI1E rising
     - 0.143
     - 0.167
     - 0.135
   * - PHI1 falling
     - 0.444
     - 0.746
     - 0.362
   * - PHI1 rising
     - 0.966
     - 1.696
     - 0.800
   * - PHI1B rising
     - 1.379
     - 2.488
     - 1.062
   * - PHI1B falling
     - 0.702
     - 1.198
     - 0.690
   * - PHI2 rising
     - 0.662
     - 0.831
     - 0.549
   * - PHI2 falling
     - 0.348
     - 0.409
     - 0.337
   * - PHI2B falling
     - 0.279
     - 0.398
     - 0.249
   * - PHI2B rising
     - 0.514
     - 0.768
     - 0.422

At tt, ss_hot and ff_cold every edge is also as fast as with the 450 fF units,
except PHI1E rising, which starts tracking and sets no sample. It takes 0.130
against 0.127 ns at tt, 0.177 against 0.169 ns at ss_hot and 0.101 against
0.098 ns at ff_cold (runs of the same day at each corner).

The sampling instant stays on PHI1E, which falls first and drives the top-plate
switches of both branches. With the wider pairs PHI1E falls 0.02 to 0.05 ns later
than with the 450 fF units, within the 0.4 to 1 ns of d at every corner. At
ff_cold PHI1 starts to fall (90 %) 0.33 ns after PHI1E has reached 10 %, against
0.37 ns with the 450 fF units, and PHI1B starts to rise 0.35 ns after it. The
lvt top-plate switches are already off when PHI1E passes mid-supply, because
their sources sit at VCMI. These margins come from the same deck run in ngspice.

The conversion starts when PHI1 crosses mid-supply at sa_ctrl's input, so the
delay from CLK falling to PHI1 adds to every conversion, and the first code
reaches the SA DAC's references through the gates on PHI1 and PHI1B. The stage
benches give, with the 8 / 16 µm pairs of commit f1bd935 and with this design
(``signoff sim`` of the conversion, aperture and power benches at each corner,
2026-12-21):

.. list-table:: Stage figures before and after the driver change
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - conversion time_ns, f1bd935
     - 30.00
     - 38.03
     - 32.95
     - 29.63
   * - conversion time_ns, this design
     - 29.77
     - 37.80
     - 32.67
     - 29.17
   * - time_ns with ``logic_fast = 1``, this design
     - 20.46
     - 28.41
     - 23.28
     - 19.75
   * - unsettled_decisions, both sets of logic delays, this design
     - 0
     - 0
     - 0
     - 0
   * - late_code_moves, this design
     - 0
     - 0
     - 0
     - 0
   * - aperture difference_mv, f1bd935
     - 1.09
     - 0.84
     - 1.12
     - 1.11
   * - aperture difference_mv, this design
     - 1.07
     - 0.83
     - 1.09
     - 8.17

The power bench at tt reads 1.217 mW for the whole stage with the 8 / 16 µm pairs
and 1.223 mW with this design (``signoff sim`` of the power bench, 2026-12-21).
Because PHI1 now falls closer behind PHI1E, the step bench was run at ff_cold on
both netlists side by side. It reads a residue error of 0.215 mV with the
8 / 16 µm pairs and 0.122 mV with this design, and a hold excursion of 7.09 and
7.54 mV.

The wider drivers add 1.5 to 2.8 % to the accepted time points of the stage
benches (conversion, aperture, power and step at each corner they were run), and
the clkgen bench keeps its 8562 points and about 40 s. Runs of both netlists side
by side took the same analysis time within the machine's spread: 142.0 against
141.2 s for the aperture bench at tt, 113.3 against 107.1 s for the power bench at
tt, 64.3 against 62.8 s for the step bench at ff_cold, and 73.2 and 73.0 against
84.9 and 78.5 s for the conversion bench at ss_cold in two pairs of runs.

The aperture figure at ff_cold comes from one of its 16 samples. In that
conversion the simulator takes a 0.15 ns step across the first comparator clock,
where the SA branch is read, and the comparator's kickback starts inside that
step, so the top-plate difference interpolated at the clock crossing is 7 mV off.
The other 15 samples differ by at most 1.7 mV, and the branch delays differ by
8 ps. The figure depends on how the bench reads the SA branch, not on the clock
generator.

Attempts on the way to these sizes, with the runs that judged them:

.. list-table::
   :header-rows: 1

   * - Change
     - Result
     - Run
   * - none, 8 / 16 µm pairs with the 1.1 pF units
     - gap_phi2_phi1_ns 0.24 at ff_cold (0.35 before), PHI1B rising 2.49 ns at
       ss_cold, PHI1 crossing mid-supply 0.20 ns later, conversion 38.03 ns at
       ss_cold
     - ``signoff sim`` clkgen and conversion at each corner
   * - pairs scaled with the loads (PHI1E and PHI2 × 1.5, PHI1 × 2), x3 kept
     - most edges restored and a gap of 0.42 ns at ff_cold, but PHI1 at 2.11 ns at
       ss_cold, later than before, because the output stage of clkdlybuf4s50_2
       (1 µm PMOS, 0.42 µm NMOS) drives the wider pre-driver and pass gate
       0.14 ns slower
     - the clkgen deck in ngspice, ss_cold and ff_cold
   * - x3 clkdlybuf4s25_2, PHI1E and PHI2 pairs × 1.75
     - PHI1 at 1.87 ns, conversion 37.93 ns at ss_cold. The worst conversion is
       the input on +Vref/8, whose first decision regenerates for 1.7 ns, and
       PHI1E rose in 0.146 ns against 0.143
     - ``signoff sim`` conversion at ss_cold, the clkgen deck in ngspice
   * - a PHI1 pre-driver with a fan-out of 5 (W 3 / 6 µm)
     - PHI1 unchanged at 1.89 ns at ss_cold, because x3 lost what the splitter
       gained
     - the clkgen deck in ngspice
   * - x3 clkdlybuf4s15_2
     - PHI1 only 0.02 ns earlier at ss_cold than with clkdlybuf4s18_2, so not taken
     - the clkgen deck in ngspice
   * - x3 clkdlybuf4s18_2, PHI1E and PHI2 pairs × 2 (this design)
     - every row met at every corner, conversion 37.80 ns at ss_cold
     - ``signoff sim`` of each bench at each corner

SA control
----------

sa_ctrl is synthesisable SystemVerilog in ``rtl/sa_ctrl.sv``. It holds no delays
of its own.

The conversion state is cleared while PHI1 is high or RSTN is low. After PHI1
falls, REQ rises. Each READY falling edge stores DEC as the present bit, sets the
next bit to 1 and shifts a one into a three-bit thermometer count of stores, so
the falling bank decodes a state that has been settled for a whole READY cycle.
Each READY rising edge shifts a one into a thermometer count of decisions. REQ is
high while the two counts agree and fewer than three decisions have been taken
(``!clear && stored == decided && !decided[2]``). REQ therefore falls once the
count of decisions has moved after READY rises, and rises once the store that
switches the DAC has been made after READY falls, through the same clock tree and
registers as the DAC bits. The comparator always gets a reset between requests,
the request never runs ahead of the DAC bits by more than the decode of the
counts, and no request follows the third decision. Each count moves one bit at a
time, so the comparison cannot glitch. DONE rises with the third stored decision
and falls when tracking starts.

.. list-table:: sa_ctrl registers
   :header-rows: 1

   * - Register
     - Clock
     - Content
   * - stored[2:0]
     - READY falling
     - thermometer count of stored decisions (001, 011, 111)
   * - low2
     - READY falling
     - inverse of bit 2, so that bit 2 is 1 in reset
   * - bit1, bit0
     - READY falling
     - set to 1 when they become the trial bit, then to DEC
   * - done
     - READY falling
     - third decision stored
   * - decided[2:0]
     - READY rising
     - thermometer count of decisions taken (001, 011, 111)

Every register clears to zero, so the state that Verilator starts from equals the
reset state. The registers clear on the rising edge of the clear term. In an
Icarus testbench, drive RSTN and PHI1 from an initial block rather than in their
declarations, or the edge at time zero can be lost and the outputs stay unknown.

The bits B2 B1 B0 start at 1, 0, 0 (threshold +Vref/8) and follow the search.
The decisions d1, d2, d3 make n = 4·d1 + 2·d2 + d3, and D = n − 3 for n ≤ 6 and
D = +3 for n = 7. While DONE is high, D is driven in two's complement and UPi = (D ≥
i), DNi = (D ≤ −i). While DONE is low, D and the thermometer code are all zero.

.. list-table:: sa_ctrl and sa_logic ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - sa_logic only
   * - RSTN
     - input
     - low for two cycles at start
   * - PHI1
     - input
     - high holds the conversion in reset
   * - READY, DEC
     - input
     - comparator handshake and decision (1 = input above the threshold)
   * - REQ
     - output
     - comparator request
   * - B2 B1 B0, B2N B1N B0N
     - output
     - SA DAC bits and complements
   * - UP1 UP2 UP3, DN1 DN2 DN3
     - output
     - MDAC thermometer code
   * - D2 D1 D0
     - output
     - D in two's complement
   * - DONE
     - output
     - end of conversion

The netlist order of sa_logic is ``VDD VSS RSTN PHI1 READY DEC REQ B2 B1 B0 B2N
B1N B0N UP1 UP2 UP3 DN1 DN2 DN3 D2 D1 D0 DONE``. sa_ctrl has the same order
without the supplies.

Co-simulation
-------------

``spice/sa_logic.spice`` holds the subcircuit sa_logic. An adc_bridge senses the
four inputs at half the supply, a d_cosim instance runs the Verilated model, and
a dac_bridge drives each output into the smallest kit buffer that drives its
load. The DAC bits drive a NAND2 and a NOR2 input of the reference-switch drivers
(17 fF for bit 2) and get buf_2, the thermometer bits drive a NAND2_1 and a NOR2_1
input in the MDAC (5 fF) and get buf_1, and REQ, D and DONE get buf_2. The bridge
thresholds and levels follow ``.param vdd``, which ngspice evaluates in the model
lines.

The input bridge senses READY, DEC, PHI1 and RSTN with 1 ps of delay, the
d_cosim output delay is 10 ps, and a digital buffer on each output carries the
routed control's path delay (Flow): 1.760 ns for REQ, 2.631 ns for the DAC bits
and 3.048 ns for the thermometer code, D and DONE, or 0.577, 0.799 and 0.894 ns
with ``logic_fast = 1``. The dac_bridge edges are 100 ps. Each output cell adds
its own delay, about 0.1 ns, on top of the flow's figure.

With these delays the request led the DAC bits by 0.87 ns at the slow corners,
and the 2.5 µA of sa_delay's first mirrors left the DAC 1.1 ns from its last bit
to the comparator clock at ss_hot and tt. The conversion bench counted 13
unsettled decisions at ss_hot, up to 110 mV off at the input, and 15.3 mV at tt
(runs of 2026-12-21). sa_delay's mirrors are now sized with the layout
capacitance of the kit cells on its ramps (SA branch note, Delaying the
request). The DAC then has at least 2.0 ns from its last bit to the comparator
clock at tt and ss_hot, 2.4 ns at ff_cold and 3.5 ns at ss_cold, and is within
4.9 mV of its final value at ss_hot, 0.4 mV at tt, 0.1 mV at ss_cold and 0.5 mV
at ff_cold with either set of delays. The conversion takes 38.56 ns at ss_cold,
33.24 ns at ss_hot, 29.79 ns at tt and 29.13 ns at ff_cold with the slow delays
(19.97 ns at ff_cold with the fast ones), against the 40 ns limit (clean-clone
CI run of commit 86204da, the settling read from its raw files with the bench's
own measurement).

Build the library with ``make cosim``. It writes ``build/sa_ctrl_cosim.so``,
which sa_logic loads through ``$ROOT/build/sa_ctrl_cosim.so``. In a deck of your
own, replace ``$ROOT`` with the project root. Verilator reorders scalar ports,
so ``rtl/sa_ctrl_cosim.sv`` wraps sa_ctrl with one input vector (RSTN, PHI1,
READY, DEC from the top bit down) and one output vector in sa_logic's order.

A deck can hold only one sa_logic. With two, ngspice reports a duplicate value
in cm_irreversible() and stops.

Conversion check
----------------

A testbench outside the project's benches ran clkgen and sa_logic with a
behavioural comparator that answers 1.3 ns after each request from a known input,
resets 0.3 ns after the request falls, and resolves an exact tie low. It has no
sa_delay and no DAC, so its times are shorter than the stage's. Every conversion
gave the expected code at tt, ss_cold and ff_cold.

.. list-table:: Conversions, CLK falling to DONE rising (ns)
   :header-rows: 1

   * - Input (Vref)
     - D
     - tt
     - ss_cold
     - ff_cold
   * - +0.30
     - +1
     - 14.71
     - 16.05
     - 14.27
   * - −0.30
     - −1
     - 14.71
     - 16.05
     - 14.26
   * - +0.95
     - +3
     - 14.72
     - 16.03
     - 14.26
   * - +0.125 (on +Vref/8)
     - 0
     - 14.72
     - 16.02
     - 14.26
   * - −0.95
     - −3
     - 14.72
     - 16.03
     - 14.27

In one cycle the comparator was muted. DONE did not come, PHI2 stayed low, PHI1
rose 1.12 ns (tt) after CLK rose, and the next conversion was correct.

Logic bench
-----------

The self-checking bench ``logic/sa_ctrl_tb.sv`` runs sa_ctrl against a
behavioural model of the SA branch. The comparator is clocked 2 ns after REQ rises
(sa_delay) and compares the input level with the threshold of the DAC code of that
moment, (c − 3.5)·Vref/4 for code c, so code 4 gives +Vref/8 and a tie resolves
low. READY rises 1.3 ns after the comparator clock and falls 0.3 ns after REQ
falls. The output latch moves DEC either 20 ps before or 20 ps after READY rises
and holds it through the reset. A request withdrawn before READY aborts the
decision. Each failed check is printed with its time and counted.

.. list-table:: Logic bench cases
   :header-rows: 1

   * - Case
     - What is checked
   * - Every code
     - Levels −0.80, −0.50, −0.25, 0, +0.25, +0.50, +0.75 and +0.95 Vref give codes
       0 to 7 and D from −3 to +3, with codes 6 and 7 both +3. Each level is
       converted with the latch early and late and from either latch state, 32
       conversions in all.
   * - Handshake
     - REQ rises only while READY is low and the conversion runs, and falls when
       READY rises. The DAC holds while READY is high. READY falling switches the
       DAC to the next trial code and raises REQ. No REQ follows the third READY,
       and every conversion has exactly three decisions.
   * - Result
     - DONE rises with the third decision, with the final DAC code, D, the
       thermometer code and the DAC complements. D and the thermometer code are zero
       before DONE and after PHI1 rises, and the result holds until tracking.
   * - Muted comparator
     - A cycle with no READY gives no DONE and leaves REQ high, and the next
       conversion is correct.
   * - RSTN in a conversion
     - RSTN falling after the second decision clears REQ, the DAC and the result.

The reset test ``logic/sa_ctrl_reset_tb.sv`` powers up eight copies of sa_ctrl,
one for each combination of PHI1 unknown or low, READY unknown or low, and RSTN
released in tracking or in conversion. RSTN goes from unknown to low 1 ns into the
run, PHI1 and READY settle at 10 ns, and RSTN rises at 50 ns. DEC stays unknown
until the first decision, which a simple comparator then answers. Every output bit
that is X or Z is counted in reset before and after the inputs settle, after RSTN
rises, when PHI1 falls and after the first conversion.

Run both with ``signoff sim signoff/gangsample.toml logic``. The script
``logic/bench.sh`` compiles each bench with ``iverilog -g2012``, prints its
progress and ends with the two figures. It exits with an error when a tool fails
or a figure is missing. At commit 40c21fe the bench made 1743 checks with
``failures = 0``, and the reset test gave ``unknown_outputs = 0``.

The planted fault ``tests/faults/store_on_ready_rising.patch`` moves the store
bank to READY rising, the slip of the design review's case R1. The bench then
reports 255 failures, among them the DAC moving while READY is high and
decisions that read the one before them.

Flow
----

``logic/flow.sh`` runs the kit's stock OpenROAD flow (``$FLOW_HOME``, platform
sky130hd) on ``rtl/sa_ctrl.sv`` with ``logic/config.mk`` and ``logic/sa_ctrl.sdc``,
from synthesis through routing, fill and KLayout's DRC. Everything is written into
``build/flow``, which the script empties first, because the flow's make rules do
not see a changed configuration. The flow and the DRC deck run on one thread, and
no step draws a random number, so a run repeats exactly. A run takes about 3.5 CPU
minutes. Start it with ``signoff sim signoff/gangsample.toml flow``.

After routing, ``logic/timing.tcl`` loads the routed database and its extracted
SPEF in OpenROAD twice. The first pass times the block against the SDC at each
corner. The second pass takes the path delays. ``logic/flow_figures.py`` then
prints the figures and writes ``paths.md`` into the run folder, beside
``slack.csv``, ``delays.csv`` and the five worst paths of each group at each corner
(``checks.CORNER.txt``).

.. list-table:: Flow corners, each repaired and timed
   :header-rows: 1

   * - Corner
     - Liberty
   * - ss_hot
     - sky130_fd_sc_hd__ss_100C_1v60
   * - ss_cold
     - sky130_fd_sc_hd__ss_n40C_1v60
   * - ff_cold
     - sky130_fd_sc_hd__ff_n40C_1v95

sa_ctrl has no clock port, so the SDC makes READY the clock of both register
banks. The READY waveform is the fastest comparator cycle of the stage, taken at
ff_cold, and it is applied at every corner, so the slow logic is held to the
fastest comparator. Because that cycle was simulated with the 1 ns bridges, it also
assumes that the logic is no slower than the bridges, and REQ's output delay checks
exactly that. PHI1 and RSTN are asynchronous clears. Their release is timed as a
recovery check against the first READY rising, and removal is left out, because
the last READY edge before a release is a tracking phase earlier. Every delay is
derated by 0.95 early and 1.05 late.

.. list-table:: SDC figures, conversion bench at ff_cold, commit 7828fef (ns)
   :header-rows: 1

   * - Figure
     - Value
     - Taken from
   * - READY period
     - 5.50
     - shortest READY rising to READY rising within a conversion
   * - READY high
     - 1.68
     - shortest READY high time
   * - comparator_evaluate
     - 0.41
     - comparator clock (CKC) rising to READY rising, the output delay of the DAC and code lines
   * - comparator_reset
     - 0.43
     - CKC falling to READY falling, REQ's output delay against READY falling
   * - release_gap
     - 3.80
     - shortest READY low time, which the first decision after PHI1 falls also takes
   * - sa_delay_rise
     - 2.20
     - READY falling to CKC rising (3.39 ns) less the 1.19 ns READY-to-REQ path of sa_logic at ff_cold
   * - DEC
     - ±0.02
     - latch output against READY rising

The SDC's cycle was taken before the bridges carried the flow's delays and
before sa_delay's mirrors were reduced. Both make the stage's READY cycle longer,
so the SDC holds the logic to a shorter cycle than the stage now runs.

One path is given its own limit. REQ falls through the registers clocked on
READY rising, and READY falls only after REQ has fallen, through sa_delay and the
comparator reset. That path therefore stretches READY's high time at the slow
corners rather than racing it, and the SDC lets it reach REQ up to 2.86 ns after
READY rises (the comparator reset, plus sa_delay_rise less 0.2 ns, with the
output delay added back).

.. list-table:: Routed SA control, ``signoff sim signoff/gangsample.toml flow`` of 2026-12-21 on the request logic of counts (ns)
   :header-rows: 1

   * - Corner
     - Setup slack
     - Worst setup path
     - Hold slack
   * - ss_hot
     - 0.145
     - ``decided[1]`` to REQ
     - 0.763
   * - ss_cold
     - 0.050
     - ``decided[1]`` to REQ
     - 0.802
   * - ff_cold
     - 1.468
     - DEC to ``bit1``
     - 0.237

The same run gave ``setup_slack_ns = 0.0503``, ``hold_slack_ns = 0.2372`` and
``violations = 0``. The count adds the detailed router's last pass (0), the antenna
check after routing (0) and KLayout's DRC of the final GDS (0). The flow takes
about 3.5 CPU-minutes.

The path delays are taken with every port delay at zero and the clear arcs of
the registers timed, so that PHI1's paths through the clears appear. A READY path
runs from the READY port through the clock tree and a register, and REQ's paths
run through the registers of both counts.

.. list-table:: Path delays, same run, fastest and slowest of each group (ns)
   :header-rows: 1

   * - From
     - To
     - ss_hot
     - ss_cold
     - ff_cold
   * - READY
     - REQ
     - 1.76 to 2.54
     - 1.87 to 2.82
     - 0.58 to 0.84
   * - READY
     - B2 to B0N
     - 1.70 to 2.32
     - 1.81 to 2.63
     - 0.57 to 0.80
   * - READY
     - UP1 to DN3
     - 1.87 to 2.62
     - 2.08 to 3.05
     - 0.63 to 0.89
   * - READY
     - D2, D1, D0
     - 1.91 to 2.63
     - 2.02 to 3.03
     - 0.64 to 0.89
   * - READY
     - DONE
     - 1.70 to 2.04
     - 1.81 to 2.34
     - 0.57 to 0.71
   * - PHI1
     - REQ
     - 1.16 to 2.60
     - 1.20 to 2.67
     - 0.38 to 0.86
   * - PHI1
     - B2 to B0N
     - 1.64 to 2.35
     - 1.66 to 2.50
     - 0.55 to 0.81
   * - PHI1
     - UP1 to DN3
     - 1.76 to 2.73
     - 1.87 to 2.81
     - 0.60 to 0.89
   * - PHI1
     - D2, D1, D0
     - 1.89 to 2.72
     - 1.90 to 2.89
     - 0.64 to 0.91
   * - PHI1
     - DONE
     - 1.89 to 2.10
     - 1.91 to 2.13
     - 0.63 to 0.70
   * - DEC
     - setup before READY falls
     - 0.76
     - 0.85
     - 0.19
   * - DEC
     - hold after READY falls
     - 0.05
     - 0.07
     - 0.04

The bridges of sa_logic carry these delays on their outputs (Co-simulation). By
default every corner takes the slow corners' figures, the fastest READY-to-REQ
delay for the request (1.760 ns), the slowest READY-to-DAC-bit delay for the bits
(2.631 ns) and the slowest delay to the thermometer code, D and DONE (3.048 ns),
so that the comparator is clocked as early against the DAC as the routed logic
allows. The parameter ``logic_fast`` of the benches gives every path its ff_cold
figure (0.577, 0.799 and 0.894 ns), and the conversion bench also runs that way at
ff_cold (row unsettled_decisions_fast_logic).

The first netlist missed the READY high time. Its falling bank decoded a
three-bit count kept on READY rising, and that count had to reach the falling
registers within READY's high time. With the SDC above, ``logic/flow.sh`` on the
netlist of commit 7828fef gave a setup slack of −0.371 ns at ss_hot and
−0.449 ns at ss_cold, from ``rises[2]`` through the clock tree, its
clock-to-output delay and the decode to ``bit1``. The falling bank now counts its
own stores, so the decode has a whole READY cycle. An earlier SDC also timed the release
of the clears against the READY edge just before it, and the flow put 2.2 ns of
delay cells into PHI1's path to meet that removal check. Removal is now left out,
and the cells are gone.

The second netlist raised REQ from a gate on READY, ``!clear && !READY && !last``,
while the DAC bits came through the clock tree and the registers. In the routed
block the request then led the bits by up to 2.1 ns at the slow corners (READY to
REQ 0.75 ns at ss_hot, READY to B1N 2.84 ns at ss_cold), the case O4 of the design
review. With the bridges carrying those delays, the conversion bench counted 16
unsettled decisions at ss_cold and at ss_hot (runs of 2026-12-21), because
sa_delay's 2 ns no longer covered the DAC's settling after the late bits. REQ now
comes from the two counts, so it rises through the same clock tree and registers
as the bits and leads them by at most 0.8 ns at the slow corners.

Problems met
------------

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The first netlist gave a non-overlap of 0.24 ns at tt and 0.14 ns at ff_cold
       between PHI2 falling and PHI1 rising (10 % crossings).
     - PHI2 fed the PHI1E gate directly, so only three gate delays separated them.
     - PHI2 now reaches the gate through clkdlybuf4s25_1. The gap is 0.84 ns at
       ss_cold and 0.31 ns at ff_cold.
   * - Complements led their phases by up to 100 ps at ss_cold.
     - A 1 / 2 µm pass gate is faster than the pre-driver on a falling input.
     - The pass gate is 0.5 / 5 µm, which brings every edge within 60 ps.
   * - With the switch gates of the stage as loads, PHI1B crossed mid-supply
       0.53 ns after PHI1 at ss_cold, and 0.34 ns after it with the drivers of
       the 1.1 pF units.
     - PHI1B carries 1.6 times the load of PHI1, and the pass gate was matched
       to the pre-driver against equal loads.
     - None needed, because both open after PHI1E and the first comparator clock
       comes at least 3.9 ns after PHI1B (ff_cold, fast logic delays). PHI1B's
       inverter is a tenth wider than PHI1's.
   * - The bench stopped with no valid model for the lvt PMOS load.
     - The kit's pfet_01v8_lvt starts at L = 0.35 µm.
     - The sampler PMOS loads use L = 0.35 µm. The sampler itself must do the same.
   * - ngspice warned of an output scheduled with an impossible delay at the first
       step.
     - d_cosim had a 1 ps output delay.
     - The delay is 10 ps.
   * - vlnggen wrote a library named ``.so``.
     - It names the library after a source that ends in ``.v``.
     - The make rule builds in its own folder and moves the one library it finds.
   * - An Icarus testbench left every output unknown.
     - RSTN and PHI1 were set in their declarations, so the clear edge came before
       the always blocks started.
     - Set them in an initial block.

Not done yet
------------

The figures of the conversion check come from a behavioural comparator, so they do not
stand for the conversion bench of the stage. clkgen's loads come from the MDAC,
SA core and CMFB netlists with a 20 fF wire estimate on each line, so its drivers
are checked again once the MDAC is drawn.
