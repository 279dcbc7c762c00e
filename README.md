# gangsample-frontend

gangsample-frontend is the first stage of a 10-bit, 4 MS/s pipelined ADC on SKY130. A 3-bit
asynchronous successive-approximation sub-ADC and a flip-around MDAC sample the input on the same
falling clock edge, so the stage needs no separate sample-and-hold. The stage resolves a code D from
−3 to +3 and drives the residue 4·Vin − D·Vref into 1 pF on each output. Three decisions set
thresholds at ±Vref/8, ±3Vref/8 and ±5Vref/8, and redundancy absorbs any decision error below
Vref/8, so the back end corrects the code.

```
 CLK ──► clkgen ──► PHI1E, PHI1, PHI2 ───────────────────────────────────┐
           ▲ DONE                                                        │
 INP ─┬──► sa_core: samplers ─► sa_dac ─► comparator ─► READY, DEC        │
 INN ─┤                  ▲                                 │              │
      │                  └── DAC bits ◄── sa_ctrl (SystemVerilog, d_cosim) ◄┘
      │                                     │ D[2:0], DONE, thermometer code
      └──► samplers ─► mdac ─► ota + cmfb ─► OUTP, OUTN (1 pF each)
 REFP, REFN, VCM ─► sa_dac, mdac, cmfb     IBIAS ─► bias ─► ota, cmfb, sa_delay, VCMI
```

## Results

The datasheet, `doc/datasheet.rst`, gives the stage's ports, operating conditions, timing and
curves, with the source of each figure.

Figures of the clean-clone CI run of commit 86204da (`bash .ci/run` with an empty HOME, which ran
`signoff run` on `signoff/gangsample.toml` and `signoff/sa_core.toml`, four corners: tt, ss_cold,
ss_hot, ff_cold). `signoff/gangsample.toml` ended SIGNOFF PASS, with its three planted faults
caught and both stretch rows met. `signoff/sa_core.toml` ended SIGNOFF OPEN on its one missed row,
listed in `signoff/pending`. The tables are the run's own `spec/table.md` with a column added for
the source of each figure. signoff calls every run that holds a schematic cell "on the schematic".
In the whole-stage benches the SA core is the extracted layout (capacitance only) and every other
block is its schematic with estimated wire loads. The extracted SA core is Magic's extraction with
its parallel fingers merged (`make extraction`). Every kit cell outside the SA core, in sa_delay,
clkgen, the MDAC and sa_logic, and the logic input that loads each digital output, is Magic's
extraction of the kit's layout of that cell with capacitance only (`make netlists`), so it carries
its junctions and wiring. The offset bench holds the extracted SA core alone.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Whole stage converts and amplifies (conversions failed), typical corner | at most 0 | 0 |  | tt | 0 | 0 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Whole stage converts and amplifies (conversions failed), every corner | at most 0 | 0 |  | tt | 0 | 0 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Residue error at the end of the amplify phase, full-scale step | at most 3 | 0.31759 | mV | ss_hot | 0.064041 | 0.31759 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Slow ramp over 0.95 Vref: every decision within Vref/8 of its threshold | at most 125 | 30 | mV | tt segment=0 | 30 | 30 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Slow ramp over 0.95 Vref: no residue beyond Vref | at most 1000 | 799.99 | mV | ff_cold segment=3 | 439.9 | 799.99 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Comparator input-referred offset sigma, untrimmed, extracted SA core | at most 15 | 6.1069 | mV | ss_hot, sigma of 30 samples | 5.8571 | 6.1069 | extracted SA core | met |
| Sampled difference between the extracted SA branch and the MDAC branch, 1.9 MHz full-scale sine | at most 15 | 1.8613 | mV | ss_cold | 0.70975 | 1.8613 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Three decisions complete with the DAC settled, from the sampling edge, extracted | at most 40 | 38.555 | ns | ss_cold | 29.127 | 38.555 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Phase margin of the amplify loop | at least 55 | 78.921 | deg | ff_cold | 78.921 | 93.949 | schematic | met on the schematic |
| Phase margin of the common-mode loop | at least 55 | 97.715 | deg | ff_cold | 97.715 | 98.252 | schematic | met on the schematic |
| Supply power at 1.8 V | at most 4 | 1.4644 | mW | tt | 1.4644 | 1.4644 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Conversions after the supply ramp until every conversion is correct | at most 8 | 0 | cycles | tt | 0 | 0 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Model residue against the transistors across the ramp | at most 1.5 | 0.077033 | mV | tt | 0.077033 | 0.077033 | model against its own transistor ramp (extracted SA core, schematic rest) | met on the schematic |
| ENOB at 1.9 MHz with an ideal 8-bit back end and digital correction, model | at least 9.3 | 9.8741 | bits | ss_cold | 9.8741 | 9.8905 | model, parameters from block runs at the corner | met on the schematic (stretch) |
| Share of 1000 model draws with DNL within 0.5 LSB and no missing code | at least 99 | 99.4 | % | ss_hot | 99.4 | 99.6 | model, parameters from block runs at the corner | met on the schematic (stretch) |
| Self-checking bench of the SA control, checks failed | at most 0 | 0 |  | tt | 0 | 0 | SA control RTL in Icarus | met |
| Outputs unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | SA control RTL in Icarus | met |
| Worst setup slack of the routed SA control, slow and fast corners, 5% derate | at least 0 | 0.0503 | ns | tt | 0.0503 | 0.0503 | routed SA control, OpenROAD | met |
| Worst hold slack of the routed SA control, slow and fast corners, 5% derate | at least 0 | 0.2372 | ns | tt | 0.2372 | 0.2372 | routed SA control, OpenROAD | met |
| Routing and DRC violations of the routed SA control | at most 0 | 0 |  | tt | 0 | 0 | routed SA control, OpenROAD | met |
| SNDR of a 1.94 MHz, 0.95 Vref sine predicted from the input network's delay curve, worse of 1.62 V and 1.98 V | at least 66 | 72.729 | dB | ff_cold | 72.729 | 77.774 | input network: extracted SA core, schematic MDAC, OTA, CMFB and bias | met on the schematic |
| Front-end SNDR of a 1.94 MHz, 0.95 Vref sine on transistors, 64 conversions read as (D Vref + residue)/4 | at least 66 | 80.041 | dB | tt | 80.041 | 80.041 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| The sweep's predicted SNDR against the transistor sine | at most 1 | 0.38598 | dB | tt | 0.38598 | 0.38598 | sweep against the transistor sine (extracted SA core, schematic rest) | met on the schematic |
| The model's front-end SNDR at the transistor bench's sine against the transistors | at most 1.5 | 0.0031528 | dB | tt | 0.0031528 | 0.0031528 | model against its own transistor sine (extracted SA core, schematic rest) | met on the schematic |
| Largest output distance from VCM while the code is formed | at most 50 | 22.72 | mV | ss_cold | 4.1727 | 22.72 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| CLK falls of the step bench that give no complete conversion | at most 0 | 0 |  | tt | 0 | 0 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Conversions whose D or thermometer lines move while DONE is high | at most 0 | 0 |  | tt | 0 | 0 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Offset searches that end at a bound, get the wrong decision at a bound, or see no full decision | at most 0 | 0 |  | ss_cold sample 1 | 0 | 0 | extracted SA core | met |
| Half the difference of the residue errors at +Vref and -Vref, each mismatch sample | at most 3 | 0.2108 | mV | tt sample 3 | 0.18759 | 0.2108 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Decisions taken before the DAC settled within Vref/64 | at most 0 | 0 |  | tt | 0 | 0 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Decisions taken before the DAC settled, with the SA control's fast-corner path delays | at most 0 | 0 |  | ff_cold logic_fast=1 | 0 | 0 | extracted SA core, schematic MDAC, OTA and the rest, fast-corner logic delays | met on the schematic |
| Design phase margin of the amplify loop, which keeps the settling error under 0.1 mV per volt | at least 70 | 78.921 | deg | ff_cold | 78.921 | 93.949 | schematic | met on the schematic |
| Crossover of the amplify loop | at least 17.6 | 23.884 | MHz | ss_hot | 23.884 | 42.7 | schematic | met on the schematic |
| Phase margin of the OTA's first-stage common-mode loop | at least 55 | 93.294 | deg | ff_cold | 93.294 | 109.65 | schematic | met on the schematic |
| Low-frequency phase of the amplify loop gain, near 0 for negative feedback | at least -20, at most 20 | -1.6538 | deg | ss_cold | -1.6538 | -1.0766 | schematic | met on the schematic |
| Low-frequency phase of the common-mode loop gain, near 0 for negative feedback | at least -20, at most 20 | -0.02757 | deg | ff_cold | -0.02757 | -0.02667 | schematic | met on the schematic |
| Low-frequency phase of the first-stage common-mode loop gain, near 0 for negative feedback | at least -20, at most 20 | -0.38871 | deg | ss_cold | -0.38871 | -0.096191 | schematic | met on the schematic |
| Operating point of the loop-gain analysis against the transient at the end of phi2 | at most 10 | 0.00652 | mV | ss_cold | 0.0020092 | 0.00652 | schematic | met on the schematic |
| OTA gain with the outputs at 0.3 V and 1.3 V | at least 74 | 89.385 | dB | ss_cold | 89.385 | 89.385 | schematic | met on the schematic |
| OTA gain with the outputs at 1.3 V and 0.3 V | at least 74 | 89.385 | dB | ss_cold | 89.385 | 89.385 | schematic | met on the schematic |
| OTA devices out of saturation with the outputs at the extremes | at most 0 | 0 |  | ss_cold | 0 | 0 | schematic | met on the schematic |
| Gap between phi2 falling and phi1 rising | at least 0.2 | 0.6566 | ns | ff_cold | 0.6566 | 1.9979 | schematic | met on the schematic |
| Gap between phi1 falling and phi2 rising | at least 0.2 | 24.678 | ns | ss_cold | 24.678 | 25.249 | schematic | met on the schematic |
| PHI2 falling after a following stage on inverted CLK samples (CLK rising + d + 0.5 ns) | at least 1 | 2.053 | ns | ff_cold | 2.053 | 2.9357 | schematic | met on the schematic |
| Delay d from CLK falling to PHI1E falling, on which a following stage's hold is timed | at least 0.4, at most 1 | 0.4794 | ns | ff_cold | 0.4794 | 0.8867 | schematic | met on the schematic |

The SA core's own configuration (DRC in the kit's KLayout deck and Magic's full rules, netgen LVS,
extraction with capacitance only, the planted layout fault) passed every check but one row:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| First decision, comparator clock rising to READY rising, 1 mV above the threshold | at most 1.3 | 1.6328 | ns | ss_cold | 0.52987 | 1.6328 | missed |

The row is listed in `signoff/pending` with its three recorded attempts (SA branch note). The core
is 24,022 µm², and each top plate carries 56 to 58 fF of wiring.

![SA core layout](doc/img/sa_core.png)

The MDAC's units are 1.1 pF (cap_mim_m3_1, 23.5 µm square), so that the DNL-yield row holds under
the kit's 2.8 %/√µm² MIM statistic: 99.4 % at ss_hot to 99.6 % at ss_cold of 1000 model draws,
and 100 % under the 0.47 % statistic that the simulated models draw (MDAC note, Mismatch and the
unit size).

The aperture bench in the same run gives the delay from which the stage holds the source, measured
from PHI1E falling through the 200 Ω source, and the two branches' delays. The SA branch's sample
is read on the top plates where the first comparator clock starts to rise, after they have settled
and before the comparator's kickback.

| Corner | Aperture delay, ns | SA branch, ns | MDAC branch, ns | Branch difference, mV |
|---|---|---|---|---|
| tt | 1.904 | 1.884 | 1.924 | 1.07 |
| ss_cold | 2.158 | 2.186 | 2.131 | 1.86 |
| ss_hot | 2.295 | 2.285 | 2.306 | 0.71 |
| ff_cold | 1.657 | 1.641 | 1.674 | 1.11 |

The aperture delay is about 0.5 ns shorter than with the first input samplers (2.39 ns at tt in
the clean-clone CI run of commit f43ce4b), because each pin now carries 7.6 to 8.2 pF at tt in
place of 7.85 to 11.8 pF. It is common to both branches and only shifts the sampling instant.

The sweep bench predicts from the input network's delay curve the SNDR of a coherent sine of
0.95 Vref at 1.9375 MHz, at both supply ends inside every corner: 72.7 dB at worst (ff_cold at
1.62 V) against 56.2 dB with the first input samplers (sweep bench on the netlists of commit
8bc16fe, 2026-12-21). The sine bench converts that sine on
transistors at tt, 64 conversions read as (D·Vref + residue)/4 where a following stage samples,
and reads 80.04 dB with HD3 at −81.0 dBc, 0.39 dB from the sweep's prediction and 0.003 dB from
the model's. The stage of commit 3f190ac, whose benches took the kit's plain netlists of its
cells, read 80.46 dB in a clean-clone CI run on the same machine and 79.96 dB in a `signoff sim`
run there (2026-12-21), whose SA core extraction held the same capacitors in another order. The
clean-clone CI runs of commits 86204da, d8716b8 and 582255d, whose circuits are the same, read
80.04, 80.09 and 79.79 dB. The figure therefore moves by up to about 0.7 dB with the order of the
netlist, and the 1 dB row on the sweep's prediction (0.39, 0.34 and 0.64 dB) carries that spread
too. `make sine-corners` runs the sine at the four corners and at the other supply end of
both cold corners: 72.6 to 80.4 dB, each within 0.36 dB of its prediction (stage note, Sine). The
input samplers' PMOS are 4 µm a unit in place of 14 µm, and in the MDAC their NMOS sit in a deep
n-well and both wells follow the pin while tracking (MDAC note, Input samplers).

![Pin capacitance](doc/img/pin_capacitance.png)

The mismatch bench converts −Vref, +Vref, −Vref/2, +Vref/2, −Vref/4 and +Vref/4 with mismatch in
every device, 10 samples at tt with fixed seeds. The offset is the amplifier's input offset times
1/β, about 4.1, and is the same for every code, so the back end sees it as an offset of the
converter. The gain part is held to 3 mV in every sample. The seeds are those of earlier runs, but
the netlist that they draw over now holds the kit cells' extracted transistors, so the samples are
not the same as before.

| Sample | Residue error at ±Vref, mV | Offset, mV | Gain part, mV | Capacitor-ratio error, mV |
|---|---|---|---|---|
| 1 | 7.86 | -7.67 | 0.190 | 0.13 |
| 2 | 10.04 | +9.83 | 0.211 | 0.08 |
| 3 | 14.77 | -14.56 | 0.211 | 0.17 |
| 4 | 4.80 | -4.60 | 0.198 | 0.10 |
| 5 | 2.94 | -2.75 | 0.188 | 0.34 |
| 6 | 9.62 | +9.41 | 0.211 | 0.27 |
| 7 | 11.62 | -11.43 | 0.188 | 0.31 |
| 8 | 3.84 | -3.63 | 0.210 | 0.35 |
| 9 | 1.14 | -0.93 | 0.207 | 0.18 |
| 10 | 15.99 | -15.78 | 0.207 | 0.34 |

The ten offsets have a mean of −4.2 mV and a standard deviation of 8.8 mV, and the model's
amplifier offset σ (2.57 mV from the kit's statistics) gives 10.6 mV. At 3σ, about 32 mV, the
offset takes 25 % of a following stage's Vref/8 margin (error budget, Residue offset).

### CI time

The CI run above took 8.4 minutes of wall time on 8 cores, and `time` printed 54.9 CPU-minutes of
user time for the whole of CI, inside the 25 minutes and 150 CPU-minutes that CI is held to. The
same machine ran a clean-clone CI of commit 3f190ac, the stage before its kit cells were taken
from their layouts, on the same day: 7.8 minutes and 50.6 CPU-minutes. The CI run of commit
937db05, the same benches on another machine of this kind, took 29.9 minutes and 194.4
CPU-minutes, so machines of this kind differ by a factor of about 3.8 in speed. On a machine as
slow as that one, CI would be over its budget, and 2 cores would take about 100 minutes.

The table sums each bench's ngspice analysis times ("Total analysis time" of every run log), 48.4
CPU-minutes in all, against 44.7 in the run of commit 3f190ac. The kit cells' extracted
capacitance adds about 8 % to the stage's analysis.

| Bench | Runs | Sum of ngspice analysis, CPU-min | The same in the run of commit 3f190ac |
|---|---|---|---|
| agreement | 1 | 2.6 | 2.4 |
| aperture | 4 | 4.6 | 3.9 |
| conversion | 5 | 3.1 | 2.9 |
| mismatch | 10 | 6.7 | 6.3 |
| model | 4 | 2.2 | 2.1 |
| power | 1 | 1.0 | 0.8 |
| ramp | 16 | 11.0 | 9.0 |
| sine | 1 | 7.0 | 7.2 |
| stage | 4 | 2.4 | 2.3 |
| startup | 4 | 4.7 | 4.4 |
| step | 4 | 1.9 | 2.0 |
| sweep | 4 | 1.1 | 1.3 |

The sine bench runs its 64 conversions as four segments side by side, each after its own reset
and two lead-ins, so that its longest run is one segment (92 to 105 CPU-seconds here, and 5.5 to
7.4 CPU-minutes in the run of commit 937db05) rather than one run of 66 conversions. Its deck keeps
the fixture's reltol and bounds the step at 2 ns (stage note, Sine). The sampling network's rows
come first among the project rows, so that signoff starts the sine early. The clkgen, stability,
OTA, offset, logic and flow runs print no analysis time and are not in the table.

The noise and kickback benches carry no row, so `signoff run` does not run them. Their figures come
from `signoff sim` runs named in the noise note.

## Using it

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45, xschem, Verilator, Icarus Verilog, Magic,
Netgen, KLayout, Yosys, OpenROAD with its stock flow in `$FLOW_HOME`, and the sign-off tool `signoff`, which the project does not contain. Only a run whose last line is `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

Run the stage at typical and print its conversions:

```
make
```

Build everything, run the measurement tests and sign off every configuration:

```
make test
```

`.ci/run` installs the Python packages of `requirements.txt` and the system packages, then calls
`make test`.

`make netlists` writes the leaf cells' netlists and extracts the kit cells that the stage uses
outside the SA core from the kit's layouts into `build/layout/kit_cells.spice`, checked against the
kit's own netlists of the cells. `make layout` draws the SA core with Magic into `build/layout/`,
`make extraction` extracts it with capacitance only and merges its parallel fingers into the
netlist that the benches simulate, and `make crossings` runs each
block's shortest bench and the step bench at the crossings of the specification's ranges
(`crossings/crossings.toml`), outside CI. Its results are in `doc/crossings.rst`. `make
sine-corners` runs the transistor sine at the four corners and at the other supply end of both cold
corners, outside CI, and `signoff sim signoff/gangsample.toml sine --corner tt --at fine=1` runs it
with reltol 1e-4 and steps of at most 0.5 ns. Their results are in the stage note. `make
fault-threshold` plants the threshold fault (`tests/faults/threshold_unit.patch`) in a copy of the
project and passes only when the ramp misses its threshold row, also outside CI because the ramp is
long (about 4 minutes on two cores; caught in the run of 2026-12-21, every segment reading 205 mV).

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: sampler, input_sampler, well_switch, sa_dac, comparator, sa_delay, mdac, ota, cmfb, bias, clkgen |
| `spice/` | upper levels: sa_core, sa_logic (the d_cosim wrapper of the control), gangsample |
| `rtl/` | sa_ctrl and its co-simulation wrapper |
| `logic/` | the SA control's self-checking bench, its Icarus reset test, and the OpenROAD flow script with its SDC |
| `benches/` | ngspice testbenches, one a figure group, and the model's block decks (`benches/model/`) |
| `gangsample/` | measurement code that reads the benches' raw files, and the stage model with its block runs |
| `layout/` | the Magic scripts that draw and extract the SA core and extract the kit cells, the finger merge and the kit cells' collection |
| `signoff/` | the sign-off configurations (the stage, and the drawn SA core), the locked limits and the list of open items |
| `crossings/` | the configuration of the crossing runs |
| `tests/` | measurement tests, their cases, and the planted faults (`tests/faults/`) |
| `doc/` | the datasheet, the error budget, the design review, the crossing runs, a design note for each block, and the curves with the scripts that draw them |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V | one supply for every block |
| INP, INN | input | VCM ± 0.5 V | differential input, ±1 V full scale |
| REFP, REFN | input | 1.3 V, 0.3 V | Vref = 1 V differential |
| VCM | input | 0.8 V | input, reference and output common mode |
| IBIAS | input | 10 µA | pushed into a diode-connected NMOS |
| CLK | input | 4 MHz, 50 % | high tracks, the falling edge samples (aperture delay in the results) |
| RSTN | input | low for two cycles at start | resets the SA control |
| OUTP, OUTN | output | VCM ± 0.5 V | residue into 1 pF, held until at least d + 1.5 ns after CLK rises (d: CLK falling to PHI1E falling, 0.4 to 1 ns) |
| D2, D1, D0 | output | two's complement | −3 to +3, valid while DONE is high |
| DONE | output | | high from the end of conversion to the next tracking phase |
