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
sits at VCMI, about 0.55 V, under a regular-Vt tail source (MTAIL). Its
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
* MPREF drives 10 µA into a diode replica (MREFD) over a 57 kΩ string. The
  source follower MFOL, at the same current density as MREFD, copies the top
  of the string to VCMI, and MFOLS sinks its 20 µA. VCMI is decoupled by
  11 pF of MIM, which absorbs the charge of both top-plate resets. The string
  tap at 0.6 of its height is VBPC.
* MPNC drives a replica of the NMOS cascode (MNCD) over RNC, so VBNC is one
  cascode Vgs above 0.3 V and the loads see about 0.3 V.
* MNREF and MCMREF make VCMREF, the gate voltage at which one source finger
  carries its share of the balance current.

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
VCMI     output     summing-node reset level, about 0.55 V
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

The gain rows come from ``benches/ota.sp``, run with ``signoff sim`` at each
corner. It forces the outputs to
0.3 V and 1.3 V (and the reverse) with a differential loop that is closed at
DC through 1 TΩ and 1 F and open at 10 Hz, holds the output common mode at
VCM, and counts the OTA devices whose Vds is less than Vdsat + 50 mV at
either point. The other rows come from scratch testbenches that are not in
the repository. These put ideal switches and capacitors around the cells in
place of the MDAC (three 500 fF sampling units and one 500 fF feedback unit
per side, 30 fF of parasitic on each summing node, 1 pF on each output, and
an SA top plate of 0.4 pF per side on VCMI). The loop gains were taken in the
phi2 configuration with voltage and current injection.

=======================================  =======  =======  =======  =======
Figure                                   tt       ss_cold  ss_hot   ff_cold
=======================================  =======  =======  =======  =======
gain_low_db (OUTP 0.3 V)                 88.1     90.6     84.3     89.6
gain_high_db (OUTP 1.3 V)                88.1     90.6     84.3     89.6
unsaturated_devices                      0        0        0        0
Differential loop crossover (MHz)        39.2     41.0     30.1     54.5
Differential loop phase margin (deg)     87.0     95.6     90.9     81.8
Common-mode loop crossover (MHz)         24.5     27.1     22.6     27.3
Common-mode loop phase margin (deg)      100.1    97.5     100.3    99.4
First-stage CM loop phase margin (deg)   96.7     101.5    99.4     92.9
Residue change from 65 ns to end (mV)    0.002    0.009    0.046    0.000
Residue error against 4Vin − D (mV)      0.17     0.12     0.23     0.15
Output common mode in phi2 (V)           0.807    0.789    0.794    0.824
VCMI (V)                                 0.567    0.545    0.581    0.491
=======================================  =======  =======  =======  =======

The settling rows use steps of ±1 V differential, including full-scale inputs
with D = ±3, and a phi2 of 98 ns. The residue error includes the finite gain
and the 30 fF parasitic.

At tt and 1.8 V the OTA and CMFB draw 0.94 mW and the bias cell 0.135 mW
(including the 10 µA of IBIAS), from an operating point. A transient of the
scratch MDAC over four whole cycles gives 1.07 mW for all three cells. With
VDD ramped from 0 in 1 µs and the clock running, the first conversion after
the ramp is already correct at tt and at ss_cold.

The gain bench was also run at the crossings of the specification's ranges,
with the kit's continuous models loaded directly:

=========================  ===========  ===================
Crossing                   Gain (dB)    unsaturated_devices
=========================  ===========  ===================
ff, 85 C, 1.62 V           71.2         2
ff, −40 C, 1.62 V          84.9         0
ss, −40 C, 1.98 V          94.1         0
ss, 85 C, 1.98 V           89.5         0
tt, 85 C, 1.98 V           86.0         0
=========================  ===========  ===================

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

Open items
----------

* At ff, 85 C, 1.62 V the gain is 71.2 dB, which misses 74 dB, and both
  PMOS cascodes sit 46 mV and 65 mV above Vdsat. That crossing is not one of
  the project's corners. The headroom there is VCMI + Vsg of the input pair −
  Vgs of the driver, and VCMI is low at that corner (res_high_po low gives
  0.49 V).
* VCMI is 10 µA across a res_high_po string, so it follows the resistor
  corner (0.49 V at ff_cold, 0.58 V at ss_hot).
* Amplify-phase noise, offset under mismatch and the project's stability,
  step and power benches have not been run with these cells.
