Amplifier, common-mode feedback and bias
========================================

The residue amplifier is a fully differential two-stage Miller OTA (``ota``)
with a switched-capacitor common-mode feedback (``cmfb``) on its output
current sources. Both take their bias lines from ``bias``, which mirrors the
10 µA bench current and makes VCMI, the reset level of the summing nodes.
The three cells are xschem schematics in ``xschem/``, and every device
carries its size and the reason for it beside the symbol.

How the amplifier works
-----------------------

The first stage is a telescopic cascode. An lvt PMOS input pair (MINP, MINN)
sits at VCMI (0.53 to 0.68 V over the corners) under a regular-Vt tail source (MTAIL). Its
drains go through lvt PMOS cascodes (MPCP, MPCN, gates on VBPC) to the
first-stage outputs MIDP and MIDN, which are loaded by NMOS cascodes (gates
on VBNC) over NMOS current sources (MLOADP, MLOADN). The input pair has its
body on VDD. The body effect lifts the tail node by about 0.1 V, and the
PMOS cascode needs that room at tt and ff.

A fixed tail and fixed loads leave the first-stage common mode undefined, and
the output CMFB can't define it without closing a positive loop. The first
stage therefore has a small loop of its own. Two sense devices (MSENSEP,
MSENSEN), each one finger of the output driver, read MIDP and MIDN. Their
summed current is mirrored (MSDIODE, MSMIRROR) into MLDIODE, which sets the
gate of the loads (LOADBIAS). A higher first-stage common mode raises the
load current and pulls it back down. The sense currents cancel for a
differential signal, so the loop adds no differential load. Because the sense
devices copy the driver at a 1:15 ratio, the output current is fixed by the
tail current (181 µA per side at tt).

The second stage is an lvt NMOS common-source driver (MDRVP, MDRVN) with a
regular-Vt PMOS current source (MSRCP, MSRCN) whose gate is VCMFB.
Compensation is a 0.59 pF MIM Miller capacitor in series with a 2.5 kΩ
res_high_po nulling resistor on each side, which places the left-half-plane
zero near the output pole.

The output follows the input in polarity: OUTP − OUTN = +A·(INP − INN), so
OUTP rises when INP rises above INN. In the MDAC the feedback unit that ends
on OUTP must therefore return to the summing node on INN.

How the common-mode feedback works
----------------------------------

Each output drives a 150 fF hold capacitor (CHOLDP, CHOLDN) through an lvt
transmission gate, and the other plates of both hold capacitors form VCMFB.
While RST is high the outputs are held at VCM by the MDAC. The hold nodes are
then switched to VCM and VCMFB to VCMREF, so both capacitors are charged to
VCM − VCMREF. While RSTB is high (amplify) the hold nodes follow the outputs
and VCMFB floats, so VCMFB = VCMREF + α·(output common mode − VCM) with
α ≈ 0.38, set by the hold capacitors against about 0.5 pF of source gates.
The loop is negative because a higher output common mode raises the PMOS
gates and cuts their current.

The charge is rebuilt on every reset, so the common mode is right from the
first conversion after the supply and the bias have settled. The price is
that an error in VCMREF appears at the output divided by α. VCMREF is a
replica of one finger of MSRC carrying the balance current, and the residual
output common-mode error is −14 mV to +24 mV over the corners.

How the bias works
------------------

IBIAS enters the drain of the W=4 L=1 diode MBN. Its gate, VBN, is reached
through RBN, which carries no DC current, so VBN is a net of its own for the
other cells to mirror with L=1 devices. From VBN:

* MNBP feeds the tail reference MBP (VBP), one finger of the 11-finger tail.
* A divider of three res_high_po strips (RDIV, RREF1, RREF2, 180, 33 and 62
  squares) sets REFTOP at 0.345 of VDD, so the level depends on a ratio of
  like resistors and not on their sheet resistance. MPREF drives 10 µA
  through a diode replica (MREFD) into REFTOP, and MREFS takes the same
  10 µA out again, so the divider carries none of it. The source follower
  MFOL, at the same current density as MREFD, copies REFTOP to VCMI, and
  MFOLS sinks its 20 µA. VCMI is decoupled by 11 pF of MIM, which absorbs
  the charge of both top-plate resets. VBPC is the divider tap at 0.65 of
  REFTOP.
* MPNC drives a replica of the NMOS cascode (MNCD) over RNC, so VBNC is one
  cascode Vgs above 0.3 V and the loads see about 0.3 V.
* MNREF and MCMREF make VCMREF, the gate voltage at which one source finger
  carries its share of the balance current.

VCMI follows the supply. That suits both of its users, because the
top-plate switches need overdrive at 1.62 V and the amplifier's PMOS stack
needs headroom there too, while at 1.98 V both have room to spare. An
operating point of the bias cell alone with 10 µA (ngspice, 2026-12-20)
gives:

========================  =========  =========
Corner                    VCMI (V)   VBPC (V)
========================  =========  =========
tt, 27 C, 1.8 V           0.612      0.400
ss, −40 C, 1.62 V         0.532      0.350
ss, 85 C, 1.62 V          0.544      0.357
ff, −40 C, 1.98 V         0.677      0.442
ff, 85 C, 1.62 V          0.550      0.360
========================  =========  =========

At ss, −40 C, 1.62 V the level is 13 mV below the first cut's, so the
top-plate switches keep their overdrive, and the tail of the amplifier
keeps 0.3 V. At 85 C and 1.62 V the level moves by 6 mV between ss and ff,
and at ss it moves by 12 mV between −40 and 85 C. Both come from the
replica current and its cancelling sink, which are not matched exactly.
The bias cell draws 95 µA at tt and 1.8 V, the bench current included.

Ports
-----

=======  =========  ================================================
ota      Direction  Function
=======  =========  ================================================
VDD      supply
VSS      supply
INP      input      non-inverting input, at VCMI
INN      input      inverting input, at VCMI
OUTP     output     follows INP
OUTN     output     follows INN
VCMFB    input      gate of the output current sources, from ``cmfb``
VBP      input      tail gate, from ``bias``
VBPC     input      PMOS cascode gate, from ``bias``
VBNC     input      NMOS cascode gate, from ``bias``
=======  =========  ================================================

=======  =========  ================================================
cmfb     Direction  Function
=======  =========  ================================================
VDD      supply
VSS      supply
OUTP     input      amplifier output
OUTN     input      amplifier output
VCMFB    output     to the ``ota`` pin of the same name
VCM      input      0.8 V, output common-mode target
VCMREF   input      from ``bias``
RST      input      high while the outputs are held at VCM
RSTB     input      complement of RST
=======  =========  ================================================

=======  =========  ================================================
bias     Direction  Function
=======  =========  ================================================
VDD      supply
VSS      supply
IBIAS    input      10 µA pushed in from VDD
VCMI     output     summing-node reset level, 0.345 of VDD
VBN      output     NMOS mirror gate for L=1 devices
VCMREF   output     CMFB reference
VBP      output     to ``ota``
VBPC     output     to ``ota``
VBNC     output     to ``ota``
=======  =========  ================================================

Main sizes
----------

=====================  ====================  ==============================
Device                 Size (W/L in µm)      Reason
=====================  ====================  ==============================
MTAIL                  88/0.5, 11 fingers    105 µA, 0.3 V is enough at ss
MINP, MINN (lvt)       72/0.5                gm 0.70 mS, about 100 fF each
MPCP, MPCN (lvt)       96/1                  low vdsat at 85 C
MNCP, MNCN             20/0.5                density of the VBNC replica
MLOADP, MLOADN         28/1                  output resistance, matching
MDRVP, MDRVN (lvt)     120/0.5, 15 fingers   gm 3.4 mS, MID near 0.55 V
MSRCP, MSRCN           96/0.5, 12 fingers    output resistance, 1.3 V swing
CCP, CCN               17 × 17 MIM           0.59 pF
RZP, RZN               res_high_po 1 × 7     2.5 kΩ
CHOLDP, CHOLDN         8.5 × 8.5 MIM         150 fF, α ≈ 0.38
=====================  ====================  ==============================

Measured figures
----------------

The gain rows come from ``benches/ota.sp``. It forces the outputs to 0.3 V
and 1.3 V (and the reverse) with a differential loop that is closed at DC
through 1 TΩ and 1 F and open at 10 Hz, holds the output common mode at
VCM, and counts the OTA devices whose Vds is less than Vdsat + 50 mV at
either point. The two gains are equal by the symmetry of the circuit, and
the bench reports both so that each output extreme is seen on each side.
These runs were made with ``signoff sim`` on 2026-12-20:

===============================  =========  ===================
Corner or crossing               Gain (dB)  unsaturated_devices
===============================  =========  ===================
ss_cold                          89.4       0
ff, 85 C, 1.62 V                 75.5       0
ff, −40 C, 1.62 V                87.4       0
ss, −40 C, 1.98 V                93.5       0
ss, 85 C, 1.98 V                 88.8       0
tt, 85 C, 1.98 V                 87.6       0
tt, −40 C, 1.62 V                88.7       0
===============================  =========  ===================

The loop figures come from ``benches/stability.sp`` with the MDAC, the CMFB
and the bias cell around the amplifier, run the same day:

==================================  =======  =======  =======  =======
Figure                              tt       ss_cold  ss_hot   ff_cold
==================================  =======  =======  =======  =======
pm_amplify_deg                      83.5     94.6     88.3     77.7
crossover_mhz                       38.0     38.8     28.2     51.8
pm_cm_deg                           97.6     100.7    98.5     96.8
cm_crossover_mhz                    21.0     24.3     19.5     23.0
pm_local_cm_deg                     89.9     101.1    97.8     81.0
local_cm_crossover_mhz              86.9     86.3     68.8     109.4
dm_low_frequency_phase_deg          −1.1     −1.0     −0.8     −1.2
cm_low_frequency_phase_deg          0.0      0.0      0.0      0.0
local_cm_low_frequency_phase_deg    −0.1     −0.2     −0.2     0.0
op_error_mv                         1.7      3.7      2.9      0.9
==================================  =======  =======  =======  =======

A loop of negative sign has a low-frequency phase near 0 in this bench, and
a sign slip reads near 180 degrees, so the project rows hold each of the
three within ±20 degrees. The phases are read at 100 Hz, the start of the
sweep. Below about 10 Hz the 1 F forcing capacitors and the 1 MΩ ties turn
the local loop's phase, which would read as a false sign.

The local first-stage loop is broken at the drain of MSMIRROR. The bench
drives LOADBIAS through 1 F and reads the current it takes, once with the
loop working and once with SENSE held at AC ground. The ratio of the two is
1 + T, and both runs see the same loading on LOADBIAS. The summing nodes
are held at AC ground as well. Through the output resistance of the tail,
the first stage has a common-mode path of its own: a lower input common
mode lowers TAIL, the tail passes more current, and MID rises. With the
summing nodes coupled to the outputs through the feedback units this path
is positive and its gain near DC is above one, and the local loop overrides
it. Left in the measurement, it turns the local loop's phase by 180 degrees
below about 100 kHz, although the complete circuit settles normally in
every transient.

Each held capacitor of the MDAC has a 1 MΩ tie to its end-of-phi2 voltage
in the AC runs, the three sampling units as well as the feedback unit. With
the feedback unit alone tied, the summing nodes followed the outputs one to
one at DC instead of one quarter, which gave the tail path above a loop
gain of about 100. The sampling-unit ties are 1 PΩ during the transient, so
they do not disturb the voltages that the AC runs take from it.

The step bench (``benches/step.sp``) gives residue errors of 0.11 mV at tt,
0.43 mV at ss_cold, 0.49 mV at ss_hot and 0.50 mV at ff_cold with these
cells. The amplify-phase noise is estimated from .noise in the noise note:
557 µV rms differential at the output at tt, 153 µV referred to the input with
the MDAC's kT/C.

Design failures and their fixes
-------------------------------

* The first-stage common mode was undefined with a fixed tail and fixed
  loads. The sense and mirror loop described above now sets it.
* The input pair ran at Vds 0.16 V at tt and ff (margin 35 mV), and the gain
  was 77 dB at tt and 73 dB at ss_hot. Tying its body to VDD raised the tail
  node by 0.12 V, and the gain rose to 79.5 dB or more at every corner.
* An L=2 PMOS cascode put a pole near 70 MHz on its source node, and the
  differential phase margin was 60° at ff_cold. L=1 and a 2.5 kΩ nulling
  resistor brought it above 80°.
* With L=0.5 the sense mirror was off by 22 % between its 0.5 V and 1.0 V
  drains, which moved VCMFB 27 mV away from VCMREF at ff_cold. L=1 fixed it.
* A classic two-phase SC CMFB (a sampling capacitor refreshed in reset and
  shared in amplify) corrected only about 22 % of the common-mode error per
  cycle, because 0.5 pF of source gates sits on VCMFB. After power-up the
  output common mode took about eight cycles to come within 10 mV of VCM. Precharging the
  hold capacitors in reset makes it right from the first conversion.
* Regular-Vt transmission gates between the outputs and the hold capacitors
  were nearly off at 0.8 V at ss_cold, and the common-mode phase margin fell
  to 46°. lvt gates restored 97°.
* In the gain bench a 1 TΩ tie on VCMFB let the leakage of the open CMFB
  switches set the output common mode 23 mV low. The tie is 1 MΩ.
* At ff, 85 C, 1.62 V the PMOS cascode had no headroom and the gain was
  57 dB. A wider cascode, a wider output driver (MID 40 mV lower), wider
  NMOS loads and cascodes, and a higher VBPC tap raised it to 71.2 dB.
* VCMI came from 10 µA across a res_high_po string, so it followed the
  resistor corner, 0.49 V at ff_cold and 0.58 V at ss_hot, and at ff,
  85 C, 1.62 V with res low the gain was 71.2 dB against 74 dB. VCMI now
  comes from a divider of like resistors, and these attempts were run with
  the gain bench at that crossing (the last with ``signoff sim``, the
  others with ngspice on a copy of its deck):

  ====================================================  =========
  Change                                                Gain (dB)
  ====================================================  =========
  first cut, VCMI from the string                       71.2
  VCMI at 0.306 of VDD, VBPC tap at 0.6                 70.1
  VCMI at 0.34 of VDD, tap 0.6                          74.0
  VCMI at 0.34 of VDD, tap 0.65                         74.2
  VCMI at 0.35 of VDD, tap 0.65                         75.1
  VCMI at 0.35 of VDD, tap 0.674 (input pair within     75.1
  50 mV of saturation)
  VCMI at 0.345 of VDD, tap 0.65, MREFD W=2             74.7
  VCMI at 0.345 of VDD, tap 0.65, MREFD W=8             75.5
  ====================================================  =========

  The last is the design, with every device saturated.
* The first divider replica (MREFD W=2) put REFGATE 1.38 V high at ss,
  −40 C, 1.62 V, which left MPREF out of saturation and pulled VCMI 25 mV
  below the divider. MREFD is now W=8 and MFOL W=16 at the same density.

Open items
----------

* VBNC still comes from 10 µA across RNC, so the load Vds follows the
  resistor corner (0.24 V at ff, 85 C, 1.62 V with res low, 0.28 V at
  ss_cold).
