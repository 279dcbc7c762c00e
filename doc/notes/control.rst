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
phase logic and cells of its own form the output drivers.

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
pass gate is sized so that both branches have the same delay. The two output
inverters of a splitter are identical.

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
     - clkdlybuf4s50_2
     - PHI1 falls about 0.8 ns after PHI1E at ss_cold
   * - x4
     - nand3_2
     - forms ``amplify_n``
   * - x5, x8
     - clkdlybuf4s50_1, clkdlybuf4s25_1
     - hold PHI1 and PHI1E off after the loaded PHI2 falls, 0.35 ns at ff_cold
   * - Mh1
     - W 0.42 / L 2 µm
     - charges ``hold_n`` slowly, PHI2 falls 2.8 ns after CLK rises at ff_cold
   * - Mh2
     - W 1 / L 0.15 µm
     - resets ``hold_n`` within 0.3 ns
   * - Ch
     - cap_mim_m3_1, 3 × 3 µm
     - sets the hold with Mh1
   * - x6
     - inv_2
     - restores the edge of ``hold_n`` as ``clk_late``
   * - pre-driver
     - W 1 / 2 µm
     - fan-out of 8 into the output pair
   * - pass gate
     - W 0.5 / 5 µm
     - matches the pre-driver delay on both edges within 60 ps at ss_cold
   * - output pair
     - W 8 / 16 µm, 4 fingers
     - about 0.3 pF of switch gates with 10 to 90 % edges under 0.3 ns

Each phase line carries a 20 fF wire estimate inside the cell.

The testbench ``benches/clkgen.sp`` loads the cell with the blocks that it drives
in the stage: the MDAC, the SA core and the CMFB, with their other inputs held at
DC. DONE comes from a source through 200 Ω, 26 ns after each CLK fall. Edges are
timed at half the supply from the CLK crossing. The two gaps are taken between 10 %
and 90 % crossings, so that both switches are off, and each is the smaller of the
gap between the phases and the gap between their complements. hold_margin_ns is
the time from a following stage's sampling instant, CLK rising + d + 0.5 ns, to
PHI2 falling, and must be at least 1 ns.

.. list-table:: clkgen timing, ``benches/clkgen.sp`` through ``signoff sim`` at commit badbad4, schematic (ns)
   :header-rows: 1

   * - Figure
     - Reference edge
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - phi1e_fall_ns
     - CLK falling
     - 0.568
     - 0.828
     - 0.734
     - 0.453
   * - phi1_fall_ns
     - CLK falling
     - 1.289
     - 1.861
     - 1.784
     - 0.978
   * - phi2_rise_ns
     - CLK falling
     - 26.65
     - 26.89
     - 26.99
     - 26.44
   * - phi2_fall_ns
     - CLK rising
     - 3.722
     - 3.987
     - 3.916
     - 2.792
   * - phi1_rise_ns
     - CLK rising
     - 5.423
     - 6.723
     - 6.472
     - 4.017
   * - phi1e_rise_ns
     - CLK rising
     - 4.697
     - 5.548
     - 5.400
     - 3.482
   * - gap_phi2_phi1_ns
     - PHI2 falling
     - 0.554
     - 1.142
     - 0.922
     - 0.351
   * - gap_phi1_phi2_ns
     - PHI1 falling
     - 24.34
     - 23.50
     - 23.68
     - 24.74
   * - hold_margin_ns
     - following stage's sample
     - 2.654
     - 2.659
     - 2.682
     - 1.839

Loaded with the real switch gates, PHI2 falls more slowly than it did against the
estimated loads of the first bench, and one clkdlybuf4s50_1 left only 0.24 ns
between PHI2 falling and PHI1 rising at ff_cold. A clkdlybuf4s25_1 was added in
series, which gives 0.35 ns there.

SA control
----------

sa_ctrl is synthesisable SystemVerilog in ``rtl/sa_ctrl.sv``. It holds no delays
of its own.

The conversion state is cleared while PHI1 is high or RSTN is low. After PHI1
falls, REQ rises. Each READY rising edge shifts a one into a three-bit thermometer
counter, and each READY falling edge stores DEC as the present bit and sets the
next bit to 1. REQ is the gate ``!clear && !READY && !rises[2]``. It falls as soon
as READY rises and rises again when READY falls, so the comparator always gets a
reset between requests. The third READY rising sets ``rises[2]`` while REQ is already
low, and READY falls only after the comparator resets, so REQ cannot pulse after
the last decision. DONE rises with
the third stored decision and falls when tracking starts.

.. list-table:: sa_ctrl registers
   :header-rows: 1

   * - Register
     - Clock
     - Content
   * - rises[2:0]
     - READY rising
     - thermometer count of decisions (001, 011, 111)
   * - low2
     - READY falling
     - inverse of bit 2, so that bit 2 is 1 in reset
   * - bit1, bit0
     - READY falling
     - set to 1 when they become the trial bit, then to DEC
   * - done
     - READY falling
     - third decision stored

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

The logic's path delay sits in the input bridge as the parameter
``logic_delay`` (default 1 ns, the kit's slow Liberty figure). Every input is
delayed alike, so DEC keeps its order against READY. The d_cosim output delay is
10 ps and the dac_bridge edges are 100 ps. From a READY edge to REQ at the buffer
output takes 1.22 ns at tt, 1.31 ns at ss_cold and 1.19 ns at ff_cold. When the
flow reports its own slowest READY-to-output path, pass it on the instance line
(for example ``logic_delay=1.2n``).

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

The conversion figures above come from a behavioural comparator, so they do not
stand for the conversion bench of the stage. The loads of PHI1EB, PHI2 and PHI2B
are estimates until the MDAC and OTA schematics exist. sa_ctrl has not been
through the flow, so the 1 ns logic delay is still the Liberty estimate.
