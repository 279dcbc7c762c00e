SA branch
=========

The SA branch resolves the stage's code. Its capacitive DAC samples the input
on the same edge as the MDAC, shifts the sampled charge by the DAC code, and a
StrongARM comparator decides the sign of what is left, three times per
conversion. The branch is made of four xschem leaf cells (``sampler``,
``sa_dac``, ``comparator`` and ``sa_delay``) and one SPICE upper level,
``sa_core`` in ``spice/sa_core.spice``, which holds the DAC and the comparator.
``sa_delay`` sits outside ``sa_core`` on the request line from the SA control.
Every device in the schematics carries its size and a short reason beside it.

How the branch works
--------------------

Sampling
~~~~~~~~

While PHI1 is high, the bottom plates of the DAC follow INP (P side) and INN
(N side) through ``input_sampler`` transmission gates, and the top plates TOPP and
TOPN are held at VCMI (about 0.55 V) by two lvt NMOS switches on PHI1E. PHI1E
falls first and freezes the charge on the top plates, which is the sampling
instant. PHI1 falls about 1 ns later and opens the input gates, so their charge
injection lands on nodes that no longer matter.

The sampler is a unit gate of lvt devices. Regular-Vt devices would leave both
halves off near mid-supply at ss, -40 C and 1.62 V. The input samplers are the
``input_sampler`` cell, whose PMOS is 4 µm a unit in place of the ``sampler``
cell's 14 µm, so that the pin's capacitance moves little with the input level
(MDAC note, Input samplers). Its bodies are ports. In the SA DAC they go to VSS
and VDD, and the MDAC drives them from switched wells. The VCM switch keeps the
``sampler`` cell. The unit drives one 50 fF
capacitor. A larger load uses the same gate scaled by the instance parameter
``units``, which multiplies the width and the finger count of both devices, so
that every branch has the same R·C. The DAC uses ``units`` = 4, 2, 1 and 1, and
the MDAC uses 22 for its 1.1 pF units. Both cells take ``units`` on their
``.subckt`` lines and are written into the netlists of both parents (sa_dac
and mdac). ngspice keeps one of two identical copies, so a change to either
cell reaches both netlists through ``make netlists``.

Switching
~~~~~~~~~

When PHI1 has fallen, every bit capacitor goes to a reference. On the P side,
unit group k goes to REFP (1.3 V) through a PMOS when Bk is 1 and to REFN
(0.3 V) through an NMOS when Bk is 0. The N side does the reverse, using BkN.
The termination unit on each side goes to VCM (0.8 V) through a transmission
gate, which is a ``sampler`` unit clocked on the inverse phase. Each reference
switch is gated locally by a kit NAND2 (PMOS gate, inputs Bk and PHI1B) or a
NOR2 of drive 2 (NMOS gate, inputs Bk and PHI1), so no reference switch can
close while PHI1 is high.

After switching, the differential top-plate voltage is

    TOPP − TOPN = −Vin + Vref·(4·s2 + 2·s1 + s0)/8,   s = ±1 from the bits,

scaled by about 0.91 through the parasitic capacitance of the top plates. The
scaling acts on the input and the reference alike, so the thresholds stay at
±1/8, ±3/8, ±5/8 and +7/8 of Vref. The first code (B2, B1, B0) = (1, 0, 0)
puts the first threshold at +Vref/8.

Deciding
~~~~~~~~

``sa_core`` connects the comparator's INP to TOPN and its INN to TOPP, so Q
is high when the input is above the threshold. The comparator is a StrongARM
latch with an lvt PMOS input pair (MIP, MIN) under a PMOS tail (MT). While CLK
is low, four NMOS switches hold the input-pair drains (DP, DN) and the outputs
(OP, ON) at ground. When CLK rises, the tail turns on, the drains charge, the
cross-coupled PMOS pair (MLPP, MLPN) passes the current to the outputs, and
the cross-coupled NMOS pair (MLNP, MLNN) regenerates. OP ends high when INP was
above INN. The latch NMOS devices are lvt. While the latch is undecided at
ss_cold, both outputs sit close to the regular-Vt threshold, where an lvt
device still has useful gain.

Each output drives a skewed inverter (strong PMOS, weak NMOS). It trips at
0.77 V (ss_cold) to 0.96 V (ff_cold), above the level at which both outputs
sit while the latch is undecided. The inverted
outputs OPB and ONB set a NAND SR latch (Q, QN), which holds the decision
while the StrongARM resets, and a third NAND forms READY. READY therefore
rises once one output has decided and falls once both have been reset, as the
four-phase handshake with the SA control needs.

Delaying the request
~~~~~~~~~~~~~~~~~~~~

``sa_delay`` gives the DAC time to settle before each comparison. Its input is
the request from the SA control, and its output is the comparator clock. Two
current-starved inverters, each followed by a kit inverter, delay the rising
edge. Each starved inverter discharges its output through a mirror device
(MS1, MS2, W = 0.85 µm, L = 1 µm) whose gate is VBN, the gate of the 4/1
diode that carries the bias cell's 10 µA. A mirror this narrow has a higher
threshold than the diode, so it draws less than the 2.1 µA of its width
ratio: 1.79 µA at tt, 1.75 µA at ss_hot, 1.78 µA at ff_cold and 1.44 µA at
ss_cold. The pull-ups are plain, so a falling input passes through quickly.
A kit AND2 of the input and the delayed signal (LATE) makes the output, so
the rising edge comes out late and the falling edge leaves at once. The cell
draws no static current.

Each ramp carries the input of a kit inverter, whose junctions and wiring
are simulated from the kit's layout of the cell, as are those of every other
kit cell outside the SA core. The mirrors are sized with that capacitance in
place.

==========================  ========  ==========  ==========  ==========
sa_delay                    tt        ss_cold     ss_hot      ff_cold
==========================  ========  ==========  ==========  ==========
mirror current              1.79 µA   1.44 µA     1.75 µA     1.78 µA
rising edge                 3.00 ns   4.50 ns     3.04 ns     3.37 ns
falling edge                0.17 ns   0.28 ns     0.27 ns     0.12 ns
==========================  ========  ==========  ==========  ==========

These figures come from a testbench of the cell alone, which is not kept in
the project. It holds the bias cell at 10 µA, drives IN from a kit buf_2,
loads OUT with a kit inv_4 and 5 fF as the comparator's clock input does,
and times both edges between 50 % points at the sign-off corners. The mirror
current is the operating point of one mirror at 0.4 V against the bias cell.

Ports
-----

All cells use exactly these port orders.

=============  =====================================================================================
Cell           Ports
=============  =====================================================================================
sampler        IN OUT CK CKB VDD VSS (instance parameter ``units``, default 1)
input_sampler  IN OUT CK CKB PW NW (instance parameter ``units``, default 1)
sa_dac         VDD VSS INP INN REFP REFN VCM VCMI TOPP TOPN PHI1 PHI1B PHI1E B2 B1 B0 B2N B1N B0N
comparator     VDD VSS INP INN CLK Q QN READY
sa_delay       VDD VSS VBN IN OUT
sa_core        VDD VSS INP INN REFP REFN VCM VCMI PHI1 PHI1B PHI1E B2 B1 B0 B2N B1N B0N CKC Q QN
               READY
=============  =====================================================================================

Sizes
-----

============================  ==========================================  ===========================================
Device                        Size                                        Reason
============================  ==========================================  ===========================================
sampler M1 (nfet lvt)         8 µm × units, 2 × units fingers, L 0.15     conducts up to 0.9 V at ss_cold
sampler M2 (pfet lvt)         14 µm × units, 2 × units fingers, L 0.35    with M1, at most 1.87 kΩ over 0.3 V to 1.3 V
                                                                          at ss_cold, 94 ps into 50 fF (VCM switch)
input_sampler M1 (nfet lvt)   8 µm × units, 2 × units fingers, L 0.15     as the sampler's
input_sampler M2 (pfet lvt)   4 µm × units, 2 × units fingers, L 0.35     the top of the range; a narrow channel keeps
                                                                          the pin's capacitance flat
DAC unit (cap_mim_m3_1)       4.85 µm × 4.85 µm                           50 fF, one instance per unit for matching
REFP switch (pfet)            4 µm / 0.15 per unit                        2.4 kΩ from 1.3 V at ss_cold
REFN switch (nfet)            1 µm / 0.15 per unit                        1.3 kΩ from 0.3 V at ss_cold
top-plate switch (nfet lvt)   3.5 µm / 0.15, 2 fingers                    samples with the delay of the MDAC switch
                                                                          (12 µm), counting the extracted top plates
comparator input pair         28 µm / 0.35 lvt, 4 fingers                 W·L = 9.8 µm² keeps the offset, L at the lvt
                                                                          minimum doubles the drive of 20 µm / 0.5
comparator tail               24 µm / 0.15, 4 fingers                     charges TAIL and the extracted pair drains
latch PMOS                    8 µm / 0.15, 2 fingers                      regenerates against the extracted OP wiring
latch NMOS (lvt)              3 µm / 0.15, 2 fingers                      well on at the undecided output level
reset, drains and outputs     2 µm and 1 µm / 0.15                        reset in 0.34 ns at ss_cold (first sizing)
skewed inverters              4 µm pfet (2 fingers), 1 µm nfet            trip above the undecided output level, and
                                                                          pull OPB and ONB down through their wiring
delay mirrors MS1, MS2        0.85 µm / 1                                 1.44 µA (ss_cold) to 1.79 µA (tt) from the
                                                                          4/1 diode at 10 µA, with the kit inverters'
                                                                          layout capacitance on the ramps: the DAC
                                                                          settles after the routed control's late
                                                                          bits, and three decisions end within
                                                                          40 ns at ss_cold
============================  ==========================================  ===========================================

The schematics carry no wire estimates. The wiring comes from the layout,
whose extracted netlist the whole-stage benches simulate.

Measured performance
--------------------

The figures below are schematic figures. They come from testbenches of the
single cells with ideal clocks and bits, which are not kept in the project.
The local runs used the kit's tt, ss and ff sections with nominal resistor
and capacitor values. The comparator's figures, which come from the sign-off
benches, are given under Layout.

================================================  ========  ==========  ==========  ==========
Figure                                            tt        ss_cold     ss_hot      ff_cold
================================================  ========  ==========  ==========  ==========
sampler worst R over 0.3 V to 1.3 V               572 Ω     1874 Ω      962 Ω       359 Ω
sampler R·C into 50 fF                            29 ps     94 ps       48 ps       18 ps
DAC within Vref/64, code (1,0,0) to (0,1,0)       0.54 ns   0.79 ns                 0.45 ns
DAC within Vref/64 after PHI1 falls               0.58 ns   0.85 ns                 0.47 ns
================================================  ========  ==========  ==========  ==========

The DAC settling is timed from the 50 % point of the bit edge or of PHI1 (1 ns
edges), with the input at 0.3 V, and includes the NAND2 and NOR2_1 gates of
the first cut. The figures of ``sa_delay`` are given under Delaying the
request.

With its first sizing, the comparator drew 57 µA at tt when clocked every
5 ns, about 6 µW for three decisions per 250 ns conversion. The second sizing
doubles the tail, so expect about twice that.

The offset testbench
--------------------

``benches/offset.sp`` drives ``sa_core`` alone as the stage does: the input
through 200 Ω per leg, REFP, REFN, VCM and VCMI through 50 Ω, and PHI1E, PHI1,
PHI1B and CKC with 1 ns edges through 50 Ω. PHI1E falls at 5 ns, PHI1 at 6 ns,
and CKC rises 5 ns after the sampling instant. The bits hold the first code
for the whole run, and Q, QN and READY carry 5 fF each.

The deck searches the differential input that flips the first decision by
bisection over 25 mV to 225 mV in 11 steps (0.1 mV), with ``alterparam`` and
``reset`` inside one ngspice session, and reports each step as it runs. It
prints one figure, ``offset_mv``, the flip point minus Vref/8 (125 mV). The
deck neither seeds itself nor sets the temperature or models. On the
schematic each run takes 18 s to 20 s of CPU time. On the extracted core it
takes about 57 s, so 30 samples at both slow corners take about 57 CPU
minutes.

Layout
------

The SA core is drawn by one Magic script, ``layout/sa_core.tcl``. You build
it with ``make layout``, which empties ``build/layout`` and writes
``sa_core.gds`` and the Magic cells there, and you sign it off with
``signoff run signoff/sa_core.toml``. Every transistor and capacitor comes from
the kit's own Magic procedures with the schematic's width, length and finger
count, and each device with an ``m`` above 1 is drawn as that many separate
devices. The logic gates are the kit's ``sky130_fd_sc_hd`` cells.

.. image:: ../img/sa_core.png
   :width: 60%

The picture comes from ``doc/img/layout_png.py``, run on the GDS that
``make layout`` wrote from the script as committed on 2026-12-20.

Extracted netlist
~~~~~~~~~~~~~~~~~

The benches simulate Magic's extraction of the drawn cell with capacitance
only, every capacitor kept, as ``layout/extract.tcl`` writes it. ``make
extraction`` then merges its parallel fingers with ``layout/merge_fingers.py``.
Magic writes each finger as a transistor of its own, 282 in all. Fingers with
the same gate, bulk, model, width and length between the same two nodes become
one device whose ``m`` and ``mult`` equal their count, 111 devices in all. Each
node keeps the sum of its fingers' junction areas and perimeters, and ``mult``
makes the kit scale the mismatch draw as it does for that many fingers. Magic's
own ``ext2spice merge`` keeps one finger's junction area for the whole group,
so it is not used. Both sign-off configurations simulate the merged netlist
(``extracted``), and their pex check matches it against the schematic.

On the merged netlist the decision row reads 1.63 ns at ss_cold against
1.64 ns on the per-finger one (``signoff run signoff/sa_core.toml`` of
2026-12-21 at commit d3d1661), and a conversion of the whole stage costs about
a quarter less (Stage note, Simulation settings).

Floorplan
~~~~~~~~~

From the bottom up, the core is built of six rows of devices and the
capacitor array:

====  ====================================================================
Row   Contents
====  ====================================================================
1     comparator NMOS: latch NMOS, output and drain resets, inverter NMOS
2     comparator latch PMOS and inverter PMOS
3     comparator input pair and tail
4     kit cells: reference-switch gates, clock inverter, SR latch, READY
5     DAC NMOS: input samplers, REFN switches, top-plate switches
6     DAC PMOS: input samplers, REFP switches
top   MIM array, 6 × 6 units, over a channel of its own
====  ====================================================================

Each transistor sits in its own guard ring, and the rings of a row are tied
together along their lower edge in local interconnect. The right half of
every row mirrors the left half: P-side devices on the left, N-side devices
on the right. A channel of metal2 tracks, one track for each net, runs along
each row, and each terminal reaches its track on a metal3 stub. Rows 4 to 6
face up into a channel above them. Nets that join several channels rise on
metal3 spines in a corridor at the centre of the rows, P-side nets to the
left and N-side nets to the right. The comparator's clock (CLKB) rises on the
centre line itself.

The comparator is drawn as one block of three rows round two channels of
0.8 µm pitch. Rows 1 and 2 face each other across the lower channel, which
holds OP, ON, their inverted copies, DP, DN, CLKB and the supplies. Row 3
faces down into the upper channel, which holds TAIL, DP, DN, CLKB, VDD and the
top plates, so the tail and the input pair share no channel with the latch.
The latch devices are the innermost of rows 1 and 2, either side of the
spine corridor. A stub of row 1 may pass under a stub of row 2, or under a spine,
that stops at a higher track. The script places each device of row 1 as near
the centre as this allows, and it gives the nets that leave the lower channel
its upper tracks. OP and ON run either side of the VSS track, with OPB and
ONB outside them.

Each gate in rows 1 and 2 is contacted only at the end that faces its
channel.
The kit joins contacts at both ends with a metal1 strap beside a drain, which
coupled OP to ON by 4.4 fF on the latch devices. The latch nodes of the
two-finger devices sit on the shared middle stripe.

Common centroid
~~~~~~~~~~~~~~~

The 16 active units form a 4 × 4 block, P units in columns 0 and 2 and N
units in columns 1 and 3. Every bit group of a side has the centroid of that
side's eight units, which lies half a column left (P) or right (N) of the
block's centre:

======  ====  ====  ====  ====
Row     0     1     2     3
======  ====  ====  ====  ====
3       P2    N2    P2    N2
2       P0    N1    P1    N0
1       P1    NT    PT    N1
0       P2    N2    P2    N2
======  ====  ====  ====  ====

The N side is the mirror image of the P side. A ring of 20 dummy units
surrounds the block. Each dummy has both plates strapped together and the
ring is joined on metal3 to VSS, so the dummies drop out of LVS.

Each unit's bottom plate reaches a metal2 track in the gap beside its column
through a metal3 tab, and the tracks leave the array at its lower edge. Keep
any metal3 that is not a unit's own bottom plate 1.34 µm from its MIM
(capm.11): the column pitch is 10.5 µm and the row pitch 8.6 µm for this
reason.

Top plates
~~~~~~~~~~

The top plates of a column are strapped on metal4. Below row 0 the P columns
are joined on metal3 and the N columns on metal4, and both plates leave the
array through the centre gap. Below the array TOPP and TOPN run side by side
on metal4, 0.8 µm either side of the centre line, down to the comparator,
and they drop onto the channels of rows 3 and 5, on tracks next to each
other and to a supply track, so that no switching net runs beside one plate
only. Twin comparator nets (DP and DN, OP and ON, OPB and ONB) take mirrored
places in their channels, their tracks reach equally far, and the stubs of
the nearer twin run as far as the other twin's track.

Results
~~~~~~~

The figures come from ``signoff run signoff/sa_core.toml`` and from its
extracted netlist, run on 2026-12-20 with the layout of the second pass and
its NOR2_2 gates (3.9 CPU minutes for the whole run). The sized reference switch
drivers that followed (Reference switch drivers) gave the same DRC, LVS and area
results.

========================================  ==============================
Item                                      Result
========================================  ==============================
DRC, KLayout deck and Magic full rules    0 errors
LVS, netgen                               match, 140 devices, 66 nets
Area                                      24,022 µm² (150 µm × 160 µm)
Extracted wiring, whole core              1,294 fF
Wiring on TOPP, TOPN                      58.1 fF, 56.3 fF
Wiring on OP, ON                          20.5 fF, 20.4 fF
Wiring on DP, DN                          20.9 fF, 21.1 fF
Wiring on TAIL, CLKB                      31.9 fF, 36.2 fF
Wiring on OPB, ONB                        27.4 fF, 25.1 fF
Planted layout fault                      caught by LVS
========================================  ==============================

The decision row uses ``benches/decision.sp``. It drives ``sa_core`` as
``benches/offset.sp`` does, finds the input that flips the first decision by
bisection over 105 mV to 145 mV in 11 steps, and then decides 1 mV above that
point. It prints ``delay_ns``, the time from CKC rising to READY rising, both
at half the supply. The schematic figures come from ``signoff sim
signoff/sa_core.toml decision --schematic`` with the same sizes.

=======================================  ==========  ==========  ==========
First decision, 1 mV above the flip      tt          ss_cold     ff_cold
=======================================  ==========  ==========  ==========
Schematic                                0.40 ns     0.84 ns     0.29 ns
Extracted                                0.75 ns     1.64 ns     0.53 ns
Flip point less Vref/8, extracted        +2.0 mV     −1.0 mV     +2.9 mV
Limit                                    1.3 ns      1.3 ns      1.3 ns
=======================================  ==========  ==========  ==========

The row is met at tt and ff_cold and missed at ss_cold, where it takes
1.64 ns. The first cut tried these layouts, each judged at ss_cold:

1. Spines at the right edge of the block. With the bench then deciding 1 mV
   above Vref/8 rather than above the core's own flip point: 1.77 ns.
2. Spines in a central corridor, right half drawn as true mirror images, top
   plates on the far tracks, twin tracks in mirrored places: 3.75 ns, with
   the flip point 3.9 mV below Vref/8.
3. Signal nets on the devices' upper straps, latch tracks at 1.0 µm pitch:
   3.42 ns, with the flip point 13.5 mV below Vref/8.
4. The tail split into one finger at each end, mirrored gate straps, twin
   tracks and stubs of equal reach: 3.52 ns, with the flip point 2.2 mV above
   Vref/8 (0.46 mV on the schematic).
5. The comparator's two rows facing one channel: 3.23 ns, with the flip
   point 0.65 mV above Vref/8.

The first cut's latch nodes carried 21 fF to 31 fF of channel wiring against
about 1 fF in the schematic, and without the capacitance of the comparator's
own nets the core decided in 1.03 ns. The second pass made three attempts at
the row, each judged at ss_cold:

6. The comparator as a block of three rows round two channels, with the
   input pair and tail in a row of their own and row 1 placed under the
   stubs of row 2: 2.90 ns, flip point 2.5 mV above Vref/8, OP and ON at
   17.0 fF.
7. Gates contacted at one end only, and OP and ON on separate tracks either
   side of VSS: 2.51 ns, flip point 0.8 mV above Vref/8, OP and ON at
   16.4 fF. With OP and ON apart but with unlike neighbours (OPB beside OP,
   CLKB beside ON), the decision took 2.35 ns, but the flip point moved
   13.4 mV below Vref/8, so that order was not kept.
8. Layout 7 with the comparator resized (see Sizes): lvt latch NMOS of 3 µm,
   latch PMOS of 8 µm, inverters of 4 µm and 1 µm, tail of 24 µm and an input
   pair of 28 µm / 0.35: 1.64 ns, flip point 1.1 mV below Vref/8, OP and ON
   at 20.5 fF.

Layout 8 is the one drawn now, and the row stays missed by 0.34 ns at
ss_cold. Runs of the extracted netlists of layouts 6 and 7, with the
bisection of the decision bench and the devices resized in the netlist
without redrawing, show what the rest of the gap is made of:

===========================================================================  ==========
Extracted netlist and change                                                 ss_cold
===========================================================================  ==========
layout 6 as drawn                                                            2.86 ns
layout 6, OP to ON coupling (4.5 fF) removed                                 1.98 ns
layout 6, CLKB coupling to DP and DN removed                                 2.90 ns
layout 6, lvt latch NMOS 3 µm, latch PMOS 8 µm, inverters 4 µm and 1 µm      1.90 ns
layout 6, the same sizes, comparator wiring scaled to 60 %                   1.55 ns
layout 6, the same sizes, comparator wiring scaled to 40 %                   1.38 ns
layout 6, the same sizes, comparator wiring scaled to 25 %                   1.25 ns
layout 7 as drawn                                                            2.49 ns
layout 7, the same sizes                                                     1.82 ns
layout 7, the same sizes, pair 28 µm / 0.35 and tail 24 µm                   1.50 ns
===========================================================================  ==========

With the first cut's sizes, the slow part of the decision is the
regeneration. OP and ON sit near 0.65 V, close to the NMOS threshold at
ss_cold, for about 1.4 ns before they part. The coupling between OP and ON
counts twice there, because the two nodes move apart. The row therefore
needs both stronger latch devices and much less wiring on the comparator's
nets, about a quarter of what layout 6 carries. Kit devices in guard rings of
their own, joined through a metal2 channel, leave about 20 fF on each latch
node. A hand-drawn latch with shared diffusions, cross-coupled on metal1
within a few micrometres, is the fix that remains.

Stage benches on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff/gangsample.toml`` lists ``sa_core`` with its layout, so every bench
that holds the SA core simulates the extracted netlist. The runs below were
made on 2026-12-20 with the layout and sizes of the second pass.

The top-plate switches set the SA branch's sampling delay, which the
aperture bench compares with the MDAC's. The MDAC switch is 12 µm, so the
SA switch was resized with the extracted top plates in place:

==========================  ============  =============  ==========================  =============  ========
Top-plate switch, corner    sa_delay_ns   mdac_delay_ns  branch_delay_difference_ns  difference_mv  CPU time
==========================  ============  =============  ==========================  =============  ========
5 µm (first cut), ss_cold   1.284         1.380          −0.096                      1.23           351 s
2.5 µm, ss_cold             1.494         1.379          +0.115                      1.70           379 s
3.5 µm, ss_cold             1.368         1.379          −0.012                      0.40           296 s
3.5 µm, tt                  1.282         1.316          −0.034                      0.72           289 s
==========================  ============  =============  ==========================  =============  ========

The figures come from ``signoff sim signoff/gangsample.toml aperture``.
The 5 µm run used the first cut's comparator, the 2.5 µm run the resized
comparator with NOR2_1 gates, and the 3.5 µm runs the layout as drawn now.
With NOR2_1 gates, 3.5 µm gave −0.011 ns and 0.34 mV at ss_cold and −0.035 ns
and 0.72 mV at tt.

=======================================  ==========  ==========  ==========  ==========
Conversion bench, ss_cold                Main line   NOR2_1      NOR2_2      Sized
=======================================  ==========  ==========  ==========  ==========
time_ns                                  31.3 ns     27.0 ns     27.0 ns     27.1 ns
unsettled_decisions                      4           3           0           0
late_code_moves                          0           0           0           0
CPU time                                 203 s       192 s       202 s       not kept
=======================================  ==========  ==========  ==========  ==========

The main line is the first cut with the halved MDAC switch, built from the
commit that the second pass starts from. The other two columns are the
second pass with the REFN gates drawn as NOR2_1 and as NOR2_2 (see Design
problems met), and the last the drivers sized per bit that the core keeps. With NOR2_1, the second pass gave 0 unsettled decisions at
tt (20.0 ns, 166 s) and its schematic gave 0 at ss_cold (23.9 ns), so the
misses came from the extracted wiring at the slow corner.

The offset bench was run with 30 mismatch samples at each slow corner, with
the NOR2_1 gates:

==============================  =====================  =====================
Offset, 30 samples              ss_cold                ss_hot
==============================  =====================  =====================
sigma                           6.90 mV                7.42 mV
mean                            −1.34 mV               +1.29 mV
range                           −19.5 mV to 12.2 mV    −19.0 mV to 15.8 mV
failed searches                 0                      0
CPU time                        1,726 s                1,712 s
==============================  =====================  =====================

Both meet the 15 mV limit. The first sizing gave 5.7 mV and 6.1 mV on the
schematic.

The REFN gates do not take part in the offset bench's decision, which comes
5 ns after its only bit edges.

Reference switch drivers
~~~~~~~~~~~~~~~~~~~~~~~~

Each reference switch gate has a kit NAND2 (REFP) or NOR2 (REFN) sized to
the switches it drives and to the wiring of its gate net: nand2_4 and nor2_4
for bit 2, nand2_2 and nor2_2 for bits 1 and 0. In the logic row the bit-2
gates sit next to the comparator's cells, nearest the corridor, and the
bit-0 gates farthest out. The logic function is unchanged, so no reference
switch can close while PHI1 is high.

The first layout used nand2_1 and nor2_1, as the first schematic did, and
the conversion bench on the extracted core counted decisions taken before
the DAC had settled within Vref/64 (unsettled_decisions, at most 0): 4 at
ss_cold, 14 at ss_hot and 3 at ff, 85 C, 1.62 V. At ss_hot the second
decision after a bit-2 flip was off by up to 360 mV. The schematic gate nets
carry no wiring, but the extracted ones carry 14 fF to 40 fF. The pull-up of
nor2_1 is two 1 µm hvt PMOS in series, so at ss_hot GNP2 took about 1.3 ns
to rise, and the bit-2 REFN switches conducted only about 1.2 ns after B2
fell. The bottom plates were then still 1.1 V from REFN when ``sa_delay``
clocked the comparator, about 2 ns after the bit moved. The REFP gates from
nand2_1 were slow in the same way.

Moving the bit-2 gates next to the corridor shortens their channel tracks
only, since most of the wiring lies on the spines and in the DAC channels,
and the bit-1 and bit-0 nets grow by what bit 2 loses. The extracted wiring
of each gate net, from the decision bench at ss_cold
(``signoff sim signoff/sa_core.toml decision``) at commit 88a9057 and at
commit 6dce520, is:

======== ============= =============
Net      First layout  Sized gates
======== ============= =============
GPP2     39.8 fF       36.3 fF
GPN2     39.0 fF       37.0 fF
GNP2     30.3 fF       28.1 fF
GNN2     32.1 fF       31.4 fF
GPP1     28.2 fF       29.4 fF
GPN1     26.6 fF       27.8 fF
GNP1     20.3 fF       21.3 fF
GNN1     19.9 fF       20.7 fF
GPP0     20.7 fF       27.2 fF
GPN0     17.9 fF       22.0 fF
GNP0     14.0 fF       18.3 fF
GNN0     12.9 fF       15.8 fF
======== ============= =============

The conversion bench, run once per corner without mismatch on the extracted
core at commit 6dce520, now settles before every decision. The row
unsettled_decisions allows none, and conversion_time allows 40 ns.

====================================  ===================  ========
Run, corner                           unsettled_decisions  time_ns
====================================  ===================  ========
gangsample conversion, ss_hot         0 (was 14)           22.7
gangsample conversion, ss_cold        0 (was 4)            27.1
crossings conversion, ff_hot_low      0 (was 3)            18.9
gangsample conversion, tt             0                    20.0
gangsample conversion, ff_cold        0                    19.5
====================================  ===================  ========

``signoff run signoff/sa_core.toml`` at commit 6dce520 gave DRC 0, LVS
matched (140 devices, 66 nets), an area of 24,022 µm² and the planted
top-plate fault caught by LVS. Its decision_time row is missed at ss_cold
with 1.64 ns, the same as at commit 88a9057 (1.64 ns), so the comparator's
timing is not changed by the sized gates.

Design problems met
-------------------

* The first comparator had an 8 µm / 0.5 input pair and 2 µm latch PMOS
  devices. Seven mismatch samples at ss_cold spread from −20 mV to +14 mV, a
  sigma of about 11 mV. The pair alone gave 7.7 mV, and each latch PMOS
  referred 37 % of its own offset to the input. The pair was widened to 20 µm
  and the latch PMOS to 4 µm, which gives 5.7 mV at ss_cold.
* Lengthening the latch PMOS to 0.25 µm to cut its mismatch stopped the latch
  from regenerating in time. A 1 mV decision took 12.7 ns at ss_cold, so the
  latch PMOS stays at 0.15 µm.
* The sampler netlist written for the cell alone carried no default for
  ``units``, and every device in it failed to evaluate. The ``.param units=1``
  line in the schematic fixed this.
* A deck that read the sampler from its own netlist after the copy that
  xschem had placed inside ``sa_dac`` failed in ngspice ("1 formal but 0
  actual params"). The copy declared ``units=1`` on its ``.subckt`` line and
  the cell's own netlist did not, and ngspice accepts a second definition only
  when the parameter lists agree. The symbol's ``spice_sym_def`` now keeps the
  copy out of every parent netlist.
* The first layout placed each kit device with ``getcell`` at the box
  corner, but ``getcell`` puts a cell's fixed bounding box there, not its
  origin, so every strap sat 4 µm off its device. The script now offsets each
  cell by its ``FIXED_BBOX``.
* The first array had metal3 within 1.34 µm of the MIMs (capm.11): the P
  plates' joining wire under row 0 and the bottom-plate tabs to the right of
  columns 2 and 3. The pitch went to 10.5 µm by 8.6 µm and the joining wire
  moved 1.4 µm below row 0.
* Mirroring a device by exchanging its outer terminals left the right-hand
  top-plate switch with TOPN on its upper strap, beside the PHI1E gate strap.
  PHI1E coupled 2.7 fF into TOPN against 0.8 fF into TOPP, and put 6 mV on
  the plates at the sampling instant. Mirrored devices are now drawn as
  mirror images.
* ``make layout`` run a second time painted over the Magic cells of the run
  before, so a changed script could leave old wiring in place. The target
  now empties ``build/layout`` first.
* The kit contacts a gate at both ends of its fingers and joins the far
  contacts with a metal1 strap that runs beside a drain. On the latch devices
  this coupled OP to ON by 4.4 fF, and the decision at ss_cold took 0.9 ns
  longer because of it. The comparator's gates are now contacted at one end.
* A gate contacted at one end moves the kit's fingers off the centre of the
  cell, and the straps drawn at the old centre broke the metal1 spacing rule
  (m1.2) in the latch row. The script now reads the fingers' offset from the
  drawn cell.
* With OP beside OPB and ON beside CLKB in the lower channel, the flip point
  moved 13.4 mV below Vref/8. OP and ON now have mirrored neighbours.
* On the extracted core at ss_cold, the conversion bench found 3 or 4
  decisions taken before the DAC had settled, each the second decision of a
  conversion with a negative input, where B2 falls and B1 rises together.
  For about 3 ns after the bits moved, both top plates rose by about 0.35 V
  in common mode and came back. Every bit edge that turns an REFN switch on
  comes from a NOR2_1, whose two series hvt PMOS devices charged 14 fF to
  32 fF of extracted gate wiring slowly at ss and −40 C, while the REFP
  switches turned on at once. NOR2_2 gates removed the early decisions at
  ss_cold, and the drivers are now sized per bit, which also clears ss_hot
  (Reference switch drivers).

* With the kit cells simulated from their layouts, ``sa_delay`` took 5.50 ns
  at ss_cold in place of 4.53 ns, because its ramps and the cells that they
  drive carry the cells' junctions and wiring. The conversion bench read
  41.4 ns at ss_cold against the 40 ns row. The mirrors were widened from
  0.7 µm to 0.85 µm, which brings the edge back to 4.50 ns. The conversion
  bench then reads 38.6 ns at ss_cold, and no decision at any corner is taken
  early with either set of logic delays. The DAC is within 4.9 mV of its
  final value at every clock at ss_hot, where it has the least time, and
  within 0.8 mV at the other corners and with the fast logic delays
  (``signoff sim`` of the conversion bench at each corner, 2026-12-21). Two
  other mirrors were tried in the cell's testbench and left out. A stack of
  five 4/1 units draws 1.67 to
  1.74 µA at every corner, but the stack's inner nodes take the ramp's
  charge when the switch closes, and the edge fell to 0.4 to 0.8 ns. A
  2 µm / 4 µm mirror between the ramp and the switch keeps that charge off
  the ramp, but its drain loads the ramp, the edge grew to 8.6 ns at tt, and
  each edge kicked VBN by 31 mV.

Limitations
-----------

* ``sa_delay`` is 3.00 ns at tt but 4.50 ns at ss_cold. Its narrow mirrors
  draw a fifth less at ss_cold than at the other corners, and the kit
  inverters that follow the ramps switch later at ss and 1.62 V. The DAC has
  3.5 ns from its last bit to the comparator clock at ss_cold, where it needs
  about 1 ns, and 2.0 to 2.1 ns at ss_hot and tt, so the conversion time at ss_cold
  and the DAC's settling at ss_hot share one margin.
* The reset took 0.34 ns at ss_cold with the first sizing, against 0.3 ns
  planned in the timing table of the gangsample-frontend architecture. The
  second sizing puts more capacitance on DP, DN, OP and ON behind the same
  reset devices, and its reset time has not been measured.
* The first decision of the extracted core takes 1.64 ns at ss_cold, against
  the 1.3 ns row (see Layout). The latch needs a hand-drawn layout of its own.
* The core is 160 µm tall, and the comparator sits at its foot, about 100 µm
  from the array, so each top plate carries about 57 fF of wiring.
