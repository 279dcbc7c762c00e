Stage integration
=================

The stage (``spice/gangsample.spice``) joins the leaf cells and the co-simulated SA control. Every
bench of the whole stage includes ``benches/fixture.inc``, which drives the stage as its ports
require: the input through 200 Ω in each leg, REFP, REFN and VCM through 50 Ω, the clock through
50 Ω with 1 ns edges, IBIAS as a 10 µA current from VDD, 1 pF on each output and 5 fF on each
digital output. Each bench writes a raw file, and ``gangsample.measure`` finds every phase edge in
it and computes the figures.

A conversion is taken at each falling edge of PHI1E after RSTN has risen. Its input is the
differential source voltage at that edge, its code is read from D2 to D0, and its residue is
OUTP − OUTN, both 0.5 ns before PHI2 falls. A conversion of the stage bench fails when its code
lies outside the codes that thresholds moved by Vref/8 allow, or when its residue is more than
10 mV from 4·Vin − D·Vref.

Simulation settings
-------------------

Every transient of the whole stage runs with KLU and a print step of 1 ns. The print step also
bounds the time step, and a 0.1 ns step cost 39 s of CPU per conversion at tt against 12 s with
1 ns and KLU, with the same residues to 10 µV. The stability bench uses the same settings.

Design failures
---------------

The first run of the stage bench at tt showed a residue error of 2 % of the residue at every
code. The residue was read 0.1 ns before the 50 % point of PHI2 falling, where the feedback switch
is already opening and the reset switch is closing. Read 0.5 ns before that point, every residue
lies within 0.4 mV of its ideal value.

ngspice fails with "Too few parameters" or "1 formal but 0 actual params" when a deck holds two
copies of a subcircuit that is instanced with ``m=`` or that takes its default from a ``.param``
inside its body. Each listed cell brings its own copy of every subcircuit under it, so the
sampler, which both the SA DAC and the MDAC use, would appear twice. The sampler therefore takes
its size as a parameter on its ``.subckt`` line (``units``, the multiple of the 50 fF unit), which
ngspice accepts twice, and it is netlisted inside its parents rather than listed as a cell.

The stability bench first tied each held capacitor to its end-of-phi2 voltage through 1 TΩ. The
off lvt top-plate switches leak nA into the summing nodes, so the operating point moved the
summing nodes by 0.35 V from the transient. The ties are now 1 MΩ, whose poles lie two decades
below the loop crossover, and the operating point lies within 1 mV of the transient at tt.
