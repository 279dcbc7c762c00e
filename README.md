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

Figures of the clean-clone CI run of commit 53fe81e (`bash .ci/run` with an empty HOME, which ran
`signoff run` on `signoff/gangsample.toml` and `signoff/sa_core.toml`, four corners: tt, ss_cold,
ss_hot, ff_cold). `signoff/gangsample.toml` ended SIGNOFF PASS, with its three planted faults
caught, and the stretch row dnl_yield, which gates nothing, missed at 92 %. `signoff/sa_core.toml`
ended SIGNOFF OPEN on its one missed row, listed in `signoff/pending`. The tables are the run's own `spec/table.md` with a column added for the source
of each figure. signoff calls every run that holds a schematic cell "on the schematic". In the
whole-stage benches the SA core is the extracted layout (capacitance only) and every other block is
its schematic with estimated wire loads. The extracted SA core is Magic's extraction with its
parallel fingers merged (`make extraction`). The offset bench holds the extracted SA core alone.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Whole stage converts and amplifies (conversions failed), typical corner | at most 0 | 0 |  | tt | 0 | 0 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Whole stage converts and amplifies (conversions failed), every corner | at most 0 | 0 |  | tt | 0 | 0 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Residue error at the end of the amplify phase, full-scale step | at most 3 | 0.25862 | mV | ss_hot | 0.06427 | 0.25862 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Slow ramp over 0.95 Vref: every decision within Vref/8 of its threshold | at most 125 | 15 | mV | tt segment=0 | 15 | 15 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Slow ramp over 0.95 Vref: no residue beyond Vref | at most 1000 | 800.2 | mV | ff_cold segment=3 | 469.88 | 800.2 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Comparator input-referred offset sigma, untrimmed, extracted SA core | at most 15 | 6.9094 | mV | ss_hot, sigma of 30 samples | 6.6004 | 6.9094 | extracted SA core | met |
| Sampled difference between the extracted SA branch and the MDAC branch, 1.9 MHz full-scale sine | at most 15 | 7.1351 | mV | ff_cold | 0.52429 | 7.1351 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Three decisions complete with the DAC settled, from the sampling edge, extracted | at most 40 | 37.878 | ns | ss_cold | 29.106 | 37.878 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Phase margin of the amplify loop | at least 55 | 77.666 | deg | ff_cold | 77.666 | 94.57 | schematic | met on the schematic |
| Phase margin of the common-mode loop | at least 55 | 96.831 | deg | ff_cold | 96.831 | 100.68 | schematic | met on the schematic |
| Supply power at 1.8 V | at most 4 | 1.1801 | mW | tt | 1.1801 | 1.1801 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Conversions after the supply ramp until every conversion is correct | at most 8 | 0 | cycles | tt | 0 | 0 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Model residue against the transistors across the ramp | at most 1.5 | 0.13287 | mV | tt | 0.13287 | 0.13287 | model against its own transistor ramp (extracted SA core, schematic rest) | met on the schematic |
| ENOB at 1.9 MHz with an ideal 8-bit back end and digital correction, model | at least 9.3 | 9.9032 | bits | ss_hot | 9.9032 | 9.9142 | model, parameters from block runs at the corner | met on the schematic (stretch) |
| Share of 1000 model draws with DNL within 0.5 LSB and no missing code | at least 99 | 91.7 | % | ff_cold | 91.7 | 92.1 | model, parameters from block runs at the corner | missed on the schematic (stretch) |
| Self-checking bench of the SA control, checks failed | at most 0 | 0 |  | tt | 0 | 0 | SA control RTL in Icarus | met |
| Outputs unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | SA control RTL in Icarus | met |
| Worst setup slack of the routed SA control, slow and fast corners, 5% derate | at least 0 | 0.0503 | ns | tt | 0.0503 | 0.0503 | routed SA control, OpenROAD | met |
| Worst hold slack of the routed SA control, slow and fast corners, 5% derate | at least 0 | 0.2372 | ns | tt | 0.2372 | 0.2372 | routed SA control, OpenROAD | met |
| Routing and DRC violations of the routed SA control | at most 0 | 0 |  | tt | 0 | 0 | routed SA control, OpenROAD | met |
| Largest output distance from VCM while the code is formed | at most 50 | 35.243 | mV | ss_cold | 7.3831 | 35.243 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| CLK falls of the step bench that give no complete conversion | at most 0 | 0 |  | tt | 0 | 0 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Conversions whose D or thermometer lines move while DONE is high | at most 0 | 0 |  | tt | 0 | 0 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Offset searches that end at a bound, get the wrong decision at a bound, or see no full decision | at most 0 | 0 |  | ss_cold sample 1 | 0 | 0 | extracted SA core | met |
| Half the difference of the residue errors at +Vref and -Vref, each mismatch sample | at most 3 | 0.053196 | mV | tt sample 6 | 0.0002514 | 0.053196 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Decisions taken before the DAC settled within Vref/64 | at most 0 | 0 |  | tt | 0 | 0 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Decisions taken before the DAC settled, with the SA control's fast-corner path delays | at most 0 | 0 |  | ff_cold logic_fast=1 | 0 | 0 | extracted SA core, schematic MDAC, OTA and the rest, fast-corner logic delays | met on the schematic |
| Design phase margin of the amplify loop, which keeps the settling error under 0.1 mV per volt | at least 70 | 77.666 | deg | ff_cold | 77.666 | 94.57 | schematic | met on the schematic |
| Crossover of the amplify loop | at least 17.6 | 28.216 | MHz | ss_hot | 28.216 | 51.839 | schematic | met on the schematic |
| Phase margin of the OTA's first-stage common-mode loop | at least 55 | 80.955 | deg | ff_cold | 80.955 | 101.12 | schematic | met on the schematic |
| Low-frequency phase of the amplify loop gain, near 0 for negative feedback | at least -20, at most 20 | -1.2361 | deg | ff_cold | -1.2361 | -0.75522 | schematic | met on the schematic |
| Low-frequency phase of the common-mode loop gain, near 0 for negative feedback | at least -20, at most 20 | -0.020878 | deg | ff_cold | -0.020878 | -0.020096 | schematic | met on the schematic |
| Low-frequency phase of the first-stage common-mode loop gain, near 0 for negative feedback | at least -20, at most 20 | -0.18719 | deg | ss_hot | -0.18719 | 0.012697 | schematic | met on the schematic |
| Operating point of the loop-gain analysis against the transient at the end of phi2 | at most 10 | 3.6865 | mV | ss_cold | 0.85605 | 3.6865 | schematic | met on the schematic |
| OTA gain with the outputs at 0.3 V and 1.3 V | at least 74 | 89.385 | dB | ss_cold | 89.385 | 89.385 | schematic | met on the schematic |
| OTA gain with the outputs at 1.3 V and 0.3 V | at least 74 | 89.385 | dB | ss_cold | 89.385 | 89.385 | schematic | met on the schematic |
| OTA devices out of saturation with the outputs at the extremes | at most 0 | 0 |  | ss_cold | 0 | 0 | schematic | met on the schematic |
| Gap between phi2 falling and phi1 rising | at least 0.2 | 0.3527 | ns | ff_cold | 0.3527 | 1.1349 | schematic | met on the schematic |
| Gap between phi1 falling and phi2 rising | at least 0.2 | 23.333 | ns | ss_cold | 23.333 | 24.635 | schematic | met on the schematic |
| PHI2 falling after a following stage on inverted CLK samples (CLK rising + d + 0.5 ns) | at least 1 | 1.8521 | ns | ff_cold | 1.8521 | 2.7044 | schematic | met on the schematic |
| Delay d from CLK falling to PHI1E falling, on which a following stage's hold is timed | at least 0.4, at most 1 | 0.4383 | ns | ff_cold | 0.4383 | 0.81 | schematic | met on the schematic |

The SA core's own configuration (DRC in the kit's KLayout deck and Magic's full rules, netgen LVS,
extraction with capacitance only, the planted layout fault) passed every check but one row:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| First decision, comparator clock rising to READY rising, 1 mV above the threshold | at most 1.3 | 1.6328 | ns | ss_cold | 0.52987 | 1.6328 | missed |

The row is listed in `signoff/pending` with its three recorded attempts (SA branch note). The core
is 24,022 µm², and each top plate carries 56 to 58 fF of wiring.

![SA core layout](doc/img/sa_core.png)

The aperture bench in the same run gives the delay from which the stage holds the source, measured
from PHI1E falling through the 200 Ω source, and the two branches' delays.

| Corner | Aperture delay, ns | SA branch, ns | MDAC branch, ns | Branch difference, mV |
|---|---|---|---|---|
| tt | 1.306 | 1.292 | 1.320 | 0.83 |
| ss_cold | 1.378 | 1.372 | 1.383 | 0.52 |
| ss_hot | 1.621 | 1.603 | 1.639 | 0.68 |
| ff_cold | 1.059 | 1.006 | 1.111 | 7.14 |

At ff_cold the SA branch reads 0.085 ns earlier than in the run of commit 7828fef, and the branch
difference grows from 1.0 to 7.1 mV (limit 15 mV). Since that run the SA control's bridges carry the
routed logic's slow-corner delays at every corner and sa_delay is longer, so the first comparator
clock, at which the SA branch's sample is read, comes about 1.5 ns later after the sampling edge
(control note, Co-simulation). With the fast corner's logic delays, which belong with ff_cold, the
difference is 0.99 mV (`signoff sim` of 2026-12-21 with `--at logic_fast=1`), so the growth comes from
reading the SA sample later. The drift of the SA top plates behind it is not yet explained.

The mismatch bench converts −Vref, +Vref, −Vref/2, +Vref/2, −Vref/4 and +Vref/4 with mismatch in
every device, 10 samples at tt with fixed seeds. The offset is the amplifier's input offset times
about 4.5 and is the same for every code, so the back end sees it as an offset of the converter. The
gain part is held to 3 mV in every sample.

| Sample | Residue error at ±Vref, mV | Offset, mV | Gain part, mV | Capacitor-ratio error, mV |
|---|---|---|---|---|
| 1 | 4.56 | +4.56 | 0.003 | 0.31 |
| 2 | 6.32 | +6.28 | 0.047 | 0.08 |
| 3 | 13.99 | -13.96 | 0.028 | 0.40 |
| 4 | 5.65 | +5.62 | 0.035 | 0.17 |
| 5 | 0.40 | +0.36 | 0.035 | 0.24 |
| 6 | 29.00 | -28.95 | 0.053 | 0.14 |
| 7 | 1.12 | +1.09 | 0.032 | 0.22 |
| 8 | 11.78 | -11.78 | 0.000 | 0.18 |
| 9 | 2.85 | +2.81 | 0.048 | 0.15 |
| 10 | 10.17 | +10.12 | 0.048 | 0.42 |

These samples differ from those of earlier runs with the same seeds, because the merged SA core
draws one mismatch value for each merged device and so moves the random sequence of every device
drawn after it. Sample 6 draws an amplifier offset of about 6.4 mV.

### CI time

The CI run above took 27.1 minutes of wall time on 8 cores, and the process times that `time`
printed add up to 184.8 CPU-minutes of user time for the whole of CI, inside the plan's 30 minutes
and 200 CPU-minutes. A 2-core machine would take about 95 minutes. The table takes each run's time
from its folder's first and last file, which adds up to 181.4 CPU-minutes. The agreement bench runs
four ngspice processes side by side, so its folder time (3.5 minutes) is about a third of its CPU
time. The SA core's configuration took about 1 minute, and the three planted faults of the stage
about 2 minutes.

| Bench | Runs | Longest run, s | Sum, CPU-min |
|---|---|---|---|
| agreement | 1 | 211 | 3.5 |
| aperture | 4 | 252 | 14.6 |
| clkgen | 4 | 78 | 5.0 |
| conversion | 5 | 139 | 9.7 |
| flow | 1 | 214 | 3.6 |
| logic | 1 | 0 | 0.0 |
| mismatch | 10 | 100 | 15.6 |
| model | 4 | 79 | 4.6 |
| offset | 60 | 13 | 8.5 |
| ota | 1 | 1 | 0.0 |
| power | 1 | 182 | 3.0 |
| ramp | 16 | 331 | 78.8 |
| stability | 4 | 6 | 0.4 |
| stage | 4 | 144 | 8.2 |
| startup | 4 | 318 | 19.5 |
| step | 4 | 115 | 6.5 |

The noise and kickback benches carry no row, so `signoff run` does not run them. Their figures come
from `signoff sim` runs named in the noise note.

Against the run of commit 5b9303e (50.6 minutes, about 355 CPU-minutes) a conversion costs about
12 CPU-seconds in place of 25. Three changes made the difference. The SA core's parallel fingers
are merged into one device each (282 transistors to 111), the SA control's output cells are sized
to their loads (150 transistors to 90), and the stage benches run with reltol 2e-3 and a 4 ns step
bound. Each residue of the step and stage benches moved by at most 0.04 mV at every corner (Stage
note, Simulation settings).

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

`make layout` draws the SA core with Magic into `build/layout/`, `make extraction` extracts it with
capacitance only and merges its parallel fingers into the netlist that the benches simulate, and
`make crossings` runs each
block's shortest bench and the step bench at the crossings of the specification's ranges
(`crossings/crossings.toml`), outside CI. Its results are in `doc/crossings.rst`. `make
fault-threshold` plants the threshold fault (`tests/faults/threshold_unit.patch`) in a copy of the
project and passes only when the ramp misses its threshold row, also outside CI because the ramp is
long (11 minutes on two cores, caught in the run of 2026-12-21).

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: sampler, sa_dac, comparator, sa_delay, mdac, ota, cmfb, bias, clkgen |
| `spice/` | upper levels: sa_core, sa_logic (the d_cosim wrapper of the control), gangsample |
| `rtl/` | sa_ctrl and its co-simulation wrapper |
| `logic/` | the SA control's self-checking bench, its Icarus reset test, and the OpenROAD flow script with its SDC |
| `benches/` | ngspice testbenches, one a figure group, and the model's block decks (`benches/model/`) |
| `gangsample/` | measurement code that reads the benches' raw files, and the stage model with its block runs |
| `layout/` | the Magic scripts that draw and extract the SA core, and the finger merge |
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
