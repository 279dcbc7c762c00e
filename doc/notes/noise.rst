Noise and kickback
==================

The stage has two noise paths. The residue path samples the input on the MDAC's 4.4 pF a side, and
the amplifier adds its own noise during PHI2 before a following stage samples the residue. The
decision path samples the input on the SA DAC's 400 fF a side, and the comparator adds its own
noise to each of the three decisions. The comparator also kicks charge onto the floating top plates
of the SA DAC whenever it is clocked.

ngspice has no periodic noise analysis, and its devices make no noise in a transient. Every noise
figure in this note is therefore an estimate, built from ``.noise`` at a held operating point and
from the sampled kT/C. The kickback is a plain transient figure.

Residue path
------------

The noise bench (``benches/noise.sp``) holds the amplify network in PHI2 as the stability bench
does. The phase sources take their PHI2 levels as DC values, a transient of two cycles gives each
capacitor that holds charge in PHI2 its end-of-PHI2 voltage, and a 1 MΩ tie in series with that
voltage closes both loops at DC at the circuit's own operating point. The ties are open during
the transient, because at 0 V they drained the CMFB capacitors and took the output common mode
about 50 mV low at tt. The ties are noiseless
(``noisy=0``), since they are not part of the circuit. With noisy ties the output noise at tt reads
618.7 µV against 556.7 µV (run of 2026-12-21), so the ties would add 270 µV of their own. The deck runs without KLU, which breaks ``.noise``.

The bench integrates the differential output noise from 1 kHz to 10 GHz. 1 kHz is the bin width
of a 4096-point record at 4 MS/s, and the integral to 1 GHz is within 0.5 % of the integral to
10 GHz, so the band that the loop passes is covered. The output noise is referred to the input
through the stage gain of 4 and added in power to the sampled kT/C of the MDAC, √(2kT/C) with
C = 4.4 pF a side (four units of 1.1 pF) at the corner's temperature. The model bench's capacitor
deck measures each unit at 1118.6 fF, so a side samples on 4.47 pF, and the sampled kT/C is 1 %
below the figure used here.

The bench also checks that the kit's poly resistors make noise. One res_high_po strip of the size
of RNC (W 1 µm, L 86 µm) carries 1 µA on its own, and its noise density at 1 MHz is divided by
4kTR (``poly_noise_ratio``). The three res_high_po strips of the VCMI divider (RDIV, RREF1, RREF2)
reach the output through VBPC, and their contribution is printed as ``divider_nv``.

.. list-table:: Residue path, noise bench (``signoff sim signoff/gangsample.toml noise``, 2026-12-21, with the 1.1 pF MDAC units)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Amplify noise at the output (µV rms, differential)
     - 477.8
     - 422.7
     - 518.4
     - 423.2
   * - of which first-stage NMOS loads (µV)
     - 404.2
     - 352.4
     - 440.0
     - 356.3
   * - of which input pair (µV)
     - 191.7
     - 163.0
     - 200.5
     - 176.4
   * - of which nulling resistors (µV)
     - 98.6
     - 98.7
     - 109.8
     - 83.6
   * - Amplify noise referred to the input (µV)
     - 119.5
     - 105.7
     - 129.6
     - 105.8
   * - MDAC sampled kT/C (µV)
     - 43.4
     - 38.3
     - 47.4
     - 38.3
   * - Residue path, input-referred (µV)
     - 127.1
     - 112.4
     - 138.0
     - 112.5
   * - VCMI divider at the output (nV)
     - 173
     - 216
     - 168
     - 169
   * - ``poly_noise_ratio``
     - 1.00
     - 1.00
     - 1.00
     - 1.00

With the 450 fF units the same bench gave 153.4, 135.7, 167.5 and 135.2 µV for the residue path
(commit 8bddf29). The larger units lower the sampled kT/C by a factor of 1.5 and, through the larger
feedback factor and the re-sized second stage, the amplify noise at the output by about 15 %.

The poly resistors make exactly their thermal noise, and the divider's contribution is small but
not zero, so the estimate does not miss them. The first-stage NMOS loads (MLOADP, MLOADN) give
70 % of the output noise power. Their flicker noise is about a sixth of their share at tt, and
the rest is channel noise.

Decision path
-------------

The kickback bench (``benches/kickback.sp``) drives the SA core alone as the offset bench does.
The DAC holds the first code, and the input sits 10 mV above and then 10 mV below +Vref/8, so the
comparator decides once each way. The bench reads the top-plate difference just before the
comparator clock (CKC) rises, where READY rises, over the whole clock pulse and its reset, and
4 ns after the reset. Each change is referred to the input through the attenuation, which is the
change of the top-plate difference between the two inputs over their 20 mV.

.. list-table:: Kickback figures
   :header-rows: 1

   * - Figure
     - Definition
   * - ``kickback_decision_mv``
     - Change of the top-plate difference from before CKC rises to READY rising, the larger of
       the two decisions
   * - ``kickback_peak_mv``
     - Largest change while CKC is high and while the comparator resets
   * - ``kickback_residual_mv``
     - Change left 4 ns after CKC falls, which the next decision inherits
   * - ``attenuation``
     - Top-plate difference per volt of input, from the two runs

The decision is taken while the first figure builds up, so it bounds what the kickback can do to
the decision itself. The peak comes from the regenerating latch after the decision is taken and is
gone after the reset.

The comparator's noise is estimated from the gm and noise of its input devices and the integration
time. One input device (pfet_01v8_lvt, 28 µm / 0.35 µm, 4 fingers) is biased as at the start of
integration: its gate at the top-plate common mode, its drain at the reset level (0 V), and its
source at the tail level that a half replica of the tail and one input device sets. ``.noise``
refers its drain noise to its gate at 100 MHz, above the flicker corner. Integrating the drain
current of both devices for a time T gives an input-referred variance of e²/T, where e is the
density of one device. The latch nodes of the extracted core carry no names, so T is taken as
40 % of the time from CKC to READY at 10 mV of overdrive. On the schematic core, where the latch
nodes can be probed, the outputs leave ground 0.21 ns after CKC at tt and 0.30 ns after it at
ss_cold, while READY rises at 0.45 ns and 0.75 ns (runs of 2026-12-21 of the kickback deck on the
schematic core, with OP and ON probed), so 40 % is the shorter of the two shares. The latch devices' own noise and the flicker
noise are not in the figure.

The sampled kT/C of the SA DAC is √(2kT·(C + Cp))/C with C = 400 fF a side, where Cp is the
top-plate parasitic that the measured attenuation C/(C + Cp) gives.

.. list-table:: Decision path, kickback bench (``signoff sim signoff/gangsample.toml kickback``, extracted SA core, commit 8bddf29)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Attenuation
     - 0.883
     - 0.894
     - 0.895
     - 0.868
   * - Kickback at the decision (mV)
     - 1.39
     - 0.74
     - 0.89
     - 1.87
   * - Kickback peak (mV)
     - 12.28
     - 7.98
     - 10.18
     - 14.75
   * - Kickback left for the next decision (mV)
     - 0.056
     - 0.050
     - 0.055
     - 0.058
   * - CKC to READY, 10 mV overdrive (ns)
     - 0.82
     - 1.41
     - 1.21
     - 0.56
   * - Comparator noise (µV rms)
     - 127.7
     - 91.6
     - 135.8
     - 117.9
   * - SA DAC sampled kT/C (µV)
     - 153.2
     - 134.2
     - 166.2
     - 136.2
   * - Decision path, input-referred (µV)
     - 199.4
     - 162.4
     - 214.6
     - 180.1

What the figures mean
---------------------

The residue path is the noise that the back end sees. At its worst (ss_hot) it is 0.17 mV rms
referred to the input, against 0.56 mV of quantization noise for 10 bits at ±1 V. Added in power,
the two give 0.59 mV, which costs about 0.06 bit of ENOB. The architecture's figure of 64 µV was
the MDAC's kT/C alone, and the amplifier more than doubles it.

The decision path never reaches the output, because redundancy absorbs every decision error below
Vref/8. Its noise is at most 0.65 mV at 3σ and its kickback at most 1.87 mV at the decision. With
the kickback left from the previous decision, they take 2.47 mV (ff_cold) of the 10 mV that the
decision budget gives to comparator noise and kickback (Error budget of the decisions).

Running the benches
-------------------

You run both benches at one corner with::

    signoff sim signoff/gangsample.toml noise kickback --corner tt

Neither bench gates a row. Each takes about 10 s of CPU at tt. The attenuation that the kickback bench prints is the local slope at
+Vref/8 from two inputs 20 mV apart, on the SA core alone with the bench's fixed VCMI of 0.55 V.
