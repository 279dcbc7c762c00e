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
devices copy the driver at a 1:20 ratio, the output current is fixed by the
tail current (238 µA per side at tt).

The second stage is an lvt NMOS common-source driver (MDRVP, MDRVN) with a
regular-Vt PMOS current source (MSRCP, MSRCN) whose gate is VCMFB.
Compensation is a 0.73 pF MIM Miller capacitor in series with a 2.3 kΩ
res_high_po nulling resistor on each side, which places the left-half-plane
zero near the output pole. The second stage drives about 1.84 pF in the
amplify phase: the 1 pF load, the feedback unit in series with the sampling
units, and the summing-node and switch parasitics.

The output follows the input in polarity: OUTP − OUTN = +A·(INP − INN), so
OUTP rises when INP rises above INN. In the MDAC the feedback unit that ends
on OUTP must therefore return to the summing node on INN.

How the common-mode feedback works
----------------------------------

Each output drives a 200 fF hold capacitor (CHOLDP, CHOLDN) through an lvt
transmission gate, and the other plates of both hold capacitors form VCMFB.
While RST is high the outputs are held at VCM by the MDAC. The hold nodes are
then switched to VCM and VCMFB to VCMREF, so both capacitors are charged to
VCM − VCMREF. While RSTB is high (amplify) the hold nodes follow the outputs
and VCMFB floats, so VCMFB = VCMREF + α·(output common mode − VCM) with
α ≈ 0.37, set by the hold capacitors against 0.66 pF of source gates.
The loop is negative because a higher output common mode raises the PMOS
gates and cuts their current.

The charge is rebuilt on every reset, so the common mode is right from the
first conversion after the supply and the bias have settled. The price is
that an error in VCMREF appears at the output divided by α. VCMREF is a
replica of one finger of MSRC. Its current, 16.7 µA at tt, is about a tenth
above one finger's share of the output current (14.9 µA), because in the
amplify phase VCMFB sits about 7 mV above VCMREF + α·(output common mode −
VCM) at every corner. With the replica at 15.5 µA (MNREF 6 µm) the step bench
read the outputs 36 mV below VCM at ss_cold and 14 mV below at tt. It now
reads the output common mode at the read instant between 19 mV below VCM
(ss_cold) and 25 mV above it (ff_cold).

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
  carries a little more than its share of the output current (see above).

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
The bias cell drew 95 µA at tt and 1.8 V, the bench current included, and
the larger VCMREF replica adds about 1.2 µA to that (operating point of the
stability bench, 2026-12-21).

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

========================  ====================  ====================================
Device                    Size (W/L in µm)      Reason
========================  ====================  ====================================
MTAIL                     88/0.5, 11 fingers    105 µA, 0.3 V is enough at ss
MINP, MINN (lvt)          72/0.5                gm 0.70 mS, about 100 fF each
MPCP, MPCN (lvt)          96/1                  low vdsat at 85 C
MNCP, MNCN                20/0.5                density of the VBNC replica
MLOADP, MLOADN            28/1                  output resistance, matching
MSENSEP, MSENSEN (lvt)    8/0.5, 1 finger       1:20 of the driver, local loop gain
MDRVP, MDRVN (lvt)        160/0.5, 20 fingers   gm 4.4 mS for 1.84 pF, MID 0.55 V
MSRCP, MSRCN              128/0.5, 16 fingers   output resistance, 1.3 V swing
CCP, CCN                  19 × 19 MIM           0.73 pF, 79° at ff_cold
RZP, RZN                  res_high_po 1 × 6     2.3 kΩ, local loop at high res
CHOLDP, CHOLDN            9.85 × 9.85 MIM       200 fF, α ≈ 0.37
MNREF (bias)              6.4/1                 16.7 µA, centres the common mode
========================  ====================  ====================================

Measured figures
----------------

The gain rows come from ``benches/ota.sp``. It forces the outputs to 0.3 V
and 1.3 V (and the reverse) with a differential loop that is closed at DC
through 1 TΩ and 1 F and open at 10 Hz, holds the output common mode at
VCM, and counts the OTA devices whose Vds is less than Vdsat + 50 mV at
either point. The two gains are equal by the symmetry of the circuit, and
the bench reports both so that each output extreme is seen on each side.
These runs were made with ``signoff sim`` on 2026-12-20 and again on
2026-12-21 after the second stage was re-biased (see below). Both gave the
same figures to 0.01 dB, because every finger of the second stage keeps its
current density:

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

The same gains at ss_cold, 89.4 dB, were read at every other corner on
2026-12-21 as well: 88.5 dB at tt, 82.4 dB at ss_hot and 92.2 dB at
ff_cold, each with no device out of saturation. At ss_cold with OUTP at
1.3 V, MSRCP keeps 0.17 V above its saturation voltage.

The loop figures come from ``benches/stability.sp`` with the MDAC, the CMFB
and the bias cell around the amplifier (``signoff sim``, stability at the
four corners, 2026-12-21):

==================================  =======  =======  =======  =======
Figure                              tt       ss_cold  ss_hot   ff_cold
==================================  =======  =======  =======  =======
pm_amplify_deg                      84.0     93.8     88.0     78.8
crossover_mhz                       31.3     32.6     23.8     42.7
pm_cm_deg                           98.2     97.9     98.3     97.7
cm_crossover_mhz                    17.5     20.1     16.1     19.5
pm_local_cm_deg                     101.3    110.4    108.5    92.7
local_cm_crossover_mhz              65.4     43.2     47.6     85.7
dm_low_frequency_phase_deg          −1.4     −1.6     −1.1     −1.6
cm_low_frequency_phase_deg          0.0      0.0      0.0      0.0
local_cm_low_frequency_phase_deg    −0.2     −0.4     −0.3     −0.1
op_error_mv                         0.008    0.012    0.021    0.011
==================================  =======  =======  =======  =======

The three crossings of ``crossings/crossings.toml`` give (``signoff sim``,
stability, 2026-12-21):

==================  ==============  =============  =========  ===============
Crossing            pm_amplify_deg  crossover_mhz  pm_cm_deg  pm_local_cm_deg
==================  ==============  =============  =========  ===============
ff_hot_low          78.1            27.4           96.6       96.7
ss_passives_low     84.0            38.7           94.9       103.1
ff_passives_high    90.0            36.6           101.0      74.4
==================  ==============  =============  =========  ===============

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

Each held capacitor of the MDAC and each CMFB hold capacitor has a 1 MΩ tie
to its end-of-phi2 voltage in the AC runs, the three sampling units as well
as the feedback unit. With the feedback unit alone tied, the summing nodes
followed the outputs one to one at DC instead of one quarter, which gave the
tail path above a loop gain of about 100. Every tie is 1 PΩ during the
transient, so none disturbs the voltages that the AC runs take from it.

The step bench (``benches/step.sp``) reads the residue and the output common
mode where a following stage samples them. Its two common-mode figures are
output_cm_error_mv, the largest distance of (OUTP + OUTN)/2 from VCM at the
read instant over the conversions, and output_cm_mean_mv, the mean of that
distance with its sign. With these cells it gives (``signoff sim``, step at
the four corners, 2026-12-21):

==================================  =======  =======  =======  =======
Figure                              tt       ss_cold  ss_hot   ff_cold
==================================  =======  =======  =======  =======
residue_error_mv                    0.026    0.119    0.248    0.196
residue_error_early_mv              0.022    0.134    0.292    0.187
hold_excursion_mv                   10.3     30.8     30.1     5.6
output_cm_error_mv                  6.8      19.4     9.2      25.0
output_cm_mean_mv                   +5.3     −19.1    −8.8     +24.1
missing_conversions                 0        0        0        0
==================================  =======  =======  =======  =======

The stage bench fails no conversion at any of the four corners, the
start-up bench is right from the first cycle at each, and the power bench
reads 1.475 mW at tt (``signoff sim``, 2026-12-21). Before the re-bias the
stage drew 1.217 mW with the 1.1 pF units (``signoff sim``, power at tt,
2026-12-21) and 1.180 mW with the 450 fF units in the CI run of commit
53fe81e.

The amplify-phase noise was estimated from .noise in the noise note with the
450 fF units and the earlier second stage: 557 µV rms differential at the
output at tt, 153 µV referred to the input with the MDAC's kT/C. The noise
bench has not been run with the present sizes.

Re-bias for the 1.1 pF units
----------------------------

The MDAC units grew from 450 fF to 1.1 pF (MDAC note, Mismatch and the unit
size), and the amplify-phase load with them from about 1.35 to 1.84 pF. With
the second stage unchanged, the stability bench at ff_cold read an amplify
margin of 69.3° against the 70° design row and a local common-mode margin of
53.3° against the 55° row (``signoff sim``, 2026-12-21), where the 450 fF
units had given 77.7° and 81.0°.

The amplify margin fell because the output pole, near gm2 over the load, moved
down with the heavier load. The local loop fell for another reason. Between
the first-stage pole and the output pole the Miller capacitor and the driver
present MID with a conductance of about gm2·Cc/(Cc + Cout). A common-mode
change at MID returns to each MID as four times the current change of one
sense device, because the two sense currents are summed and MLDIODE is half of
a load. Each sense device is one driver finger, so above the first-stage pole
the local loop gain flattens near (4/N)·(1 + Cout/Cc), where N is the
driver-to-sense ratio. The driver's transconductance cancels, so more current
at the same ratio does not help. The bench holds the summing nodes at AC
ground for this loop, so each feedback unit loads its output with its whole
capacitance, and Cout rose from about 1.6 to 2.3 pF. At ff_cold the loop gain
at 100 MHz rose from 1.04 to 1.30, and the crossover moved from 109 to 145
MHz, where the poles of SENSE, LOADBIAS and the NMOS cascodes turn the phase.
With the output loads of the same deck at 0.5 pF and 1.5 pF in place of 1 pF
the local margin read 60.6° and 48.1° (ngspice on copies of the ff_cold
stability deck).

The second stage was therefore scaled as a whole. The driver and the source
each have a third more fingers, so every finger keeps its current and the
replica keeps its meaning, the sense device stays one finger (1:20), and the
output reset of the MDAC grows with the current it must hold. The attempts,
each with ``signoff sim`` on 2026-12-21 (output common mode and hold
excursion from the step bench, the rest from the stability bench):

.. list-table::
   :header-rows: 1

   * - Change
     - Amplify margin, ff_cold
     - Local margin, worst corner
     - Crossover, ss_hot
     - Output common mode, ss_cold
     - Hold excursion, ss_cold
   * - 1.1 pF units, second stage of the 450 fF design
     - 69.3°
     - 53.3° (ff_cold)
     - 28.4 MHz
     - −30.9 mV
     - 34.7 mV
   * - Stability bench ties open in the transient (below)
     - 69.1°
     - 53.0° (ff_cold)
     - 29.1 MHz
     -
     -
   * - Driver 20 fingers (sense 1:20), source 16 fingers
     - 73.2°
     - 75.2° (ff_cold)
     - 29.2 MHz
     -
     -
   * - Miller capacitors 18 µm square (0.66 pF)
     - 77.5°
     - 81.8° (ff_cold)
     - 26.5 MHz
     - −38.2 mV
     - 39.0 mV
   * - Hold capacitors 200 fF, output reset 21 units
     - 77.1°
     - 81.5° (ff_cold)
     - 26.5 MHz
     - −35.9 mV
     - 31.7 mV
   * - VCMREF replica at 16.7 µA (MNREF 6.4 µm)
     - 76.9°
     - 81.1° (ff_cold)
     - 26.6 MHz
     - −19.1 mV
     - 31.6 mV
   * - Miller capacitors 19 µm square (0.73 pF), nulling resistors 6 squares
     - 78.8°
     - 92.7° (ff_cold)
     - 23.8 MHz
     - −19.1 mV
     - 30.8 mV

At the crossing ff_passives_high (ff, −40 C, 1.98 V, high resistors and
capacitors) the local margin was 63.8° with the 450 fF units, 38.6° with the
1.1 pF units and the old second stage, and 58.6° once the VCMREF replica
was raised. The higher nulling resistance there lets the Miller branch look
resistive from a lower frequency, which lifts the local loop gain near its
crossover. Runs of ngspice on copies of the stability decks of that design
chose the last step:

==========================  ===============  ===============  ================
Miller, nulling resistor    ff_cold amplify  ff_cold local    ff_passives_high
                                                              local
==========================  ===============  ===============  ================
18 µm, 7 squares            76.9°            81.1°            58.6°
18 µm, 6 squares            75.2°            85.4°            72.2°
19 µm, 7 squares            80.8°            87.7°            58.9°
19 µm, 6 squares            78.8°            92.7°            74.4°
==========================  ===============  ===============  ================

The larger Miller capacitor lowers the crossover at ss_hot to 23.8 MHz, which
is still 35 % above the 17.6 MHz row, and the step bench's residue error at
ss_hot stayed at 0.25 mV.

The output common mode moved further from VCM once the second stage was
scaled, from −30.9 to −38.2 mV at ss_cold. The larger source gates lowered α
from about 0.38 to 0.31, so the hold capacitors were raised to 200 fF, which
gave about 2 mV back. The rest is an offset of about 7 mV on VCMFB, present at
every corner (see How the common-mode feedback works). Neither the VCMFB reset
switches nor the hold-node switches explain it, because drawing either set
0.42 µm wide moved the output common mode by at most 5 mV at ss_cold (ngspice
on copies of the stability deck). The VCMREF replica was raised by a tenth to
offset it.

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
* With the 1.1 pF MDAC units the amplify margin at ff_cold fell to 69.3°
  against the 70° design row and the local margin to 53.3° against 55°. The
  second stage was scaled as a whole and the Miller capacitors and nulling
  resistors were re-sized (Re-bias for the 1.1 pF units).
* In the stability bench the feedback and CMFB ties were 1 MΩ to 0 V during
  the transient as well. They drained the CMFB hold capacitors, so the
  transient ended with the output common mode at 0.60 V at ss_cold, where
  the step bench read 0.77 V, and the AC runs took that operating point. The
  ties are now 1 PΩ in the transient and 1 MΩ only in the AC runs. The
  margins moved by at most 6° (the local margin at ss_cold from 59.4° to
  64.9°), and op_error_mv fell from 3.8 to 0.01 at ss_cold.
* Scaling the second stage moved the output common mode at ss_cold from
  −30.9 to −38.2 mV. Larger hold capacitors and a VCMREF replica a tenth
  above a finger's share brought it to −19.1 mV.
* With seven squares of nulling resistor the local margin at the crossing
  ff_passives_high was 58.6°. Six squares and 0.73 pF give 74.4°.

Open items
----------

* VBNC still comes from 10 µA across RNC, so the load Vds follows the
  resistor corner (0.24 V at ff, 85 C, 1.62 V with res low, 0.28 V at
  ss_cold).
* The source of the 7 mV offset on VCMFB in the amplify phase is not known.
  The VCMREF replica offsets it, and it leaves the output common mode from
  19 mV below to 25 mV above VCM over the corners.
* The noise and mismatch benches have not been run with the present second
  stage and the 1.1 pF units.
