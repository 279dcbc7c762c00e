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

Figures of the clean-clone CI run of commit 7828fef (`bash .ci/run` with an empty HOME, which ran
`signoff run` on `signoff/gangsample.toml` and `signoff/sa_core.toml`, four corners: tt, ss_cold,
ss_hot, ff_cold). Both configurations ended SIGNOFF OPEN, with every failure listed in
`signoff/pending`. The tables are the run's own `spec/table.md` with a column added for the source
of each figure. signoff calls every run that holds a schematic cell "on the schematic". In the
whole-stage benches the SA core is the extracted layout (capacitance only) and every other block is
its schematic with estimated wire loads. The extracted SA core is Magic's extraction with its
parallel fingers merged (`make extraction`). The offset bench holds the extracted SA core alone.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Whole stage converts and amplifies (conversions failed), typical corner | at most 0 | 0 |  | tt | 0 | 0 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Whole stage converts and amplifies (conversions failed), every corner | at most 0 | 0 |  | tt | 0 | 0 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Residue error at the end of the amplify phase, full-scale step | at most 3 | 0.25288 | mV | ss_hot | 0.051397 | 0.25288 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Slow ramp over 0.95 Vref: every decision within Vref/8 of its threshold | at most 125 | 15 | mV | tt segment=0 | 15 | 15 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Slow ramp over 0.95 Vref: no residue beyond Vref | at most 1000 | 800.21 | mV | ff_cold segment=3 | 469.89 | 800.21 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Comparator input-referred offset sigma, untrimmed, extracted SA core | at most 15 | 6.9094 | mV | ss_hot, sigma of 30 samples | 6.6004 | 6.9094 | extracted SA core | met |
| Sampled difference between the extracted SA branch and the MDAC branch, 1.9 MHz full-scale sine | at most 15 | 0.99648 | mV | ff_cold | 0.53932 | 0.99648 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Three decisions complete with the DAC settled, from the sampling edge, extracted | at most 40 | 27.081 | ns | ss_cold | 19.418 | 27.081 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Phase margin of the amplify loop | at least 55 | 77.666 | deg | ff_cold | 77.666 | 94.57 | schematic | met on the schematic |
| Phase margin of the common-mode loop | at least 55 | 96.831 | deg | ff_cold | 96.831 | 100.68 | schematic | met on the schematic |
| Supply power at 1.8 V | at most 4 | 1.1759 | mW | tt | 1.1759 | 1.1759 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Conversions after the supply ramp until every conversion is correct | at most 8 | 0 | cycles | tt | 0 | 0 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Model residue against the transistors across the ramp | at most 1.5 |  | mV |  |  |  | not built | not measured |
| ENOB at 1.9 MHz with an ideal 8-bit back end and digital correction, model | at least 9.3 |  | bits |  |  |  | not built | not measured (stretch) |
| Share of 1000 model draws with DNL within 0.5 LSB and no missing code | at least 99 |  | % |  |  |  | not built | not measured (stretch) |
| Self-checking bench of the SA control, checks failed | at most 0 |  |  |  |  |  | not built | not measured |
| Outputs unknown after reset, Icarus | at most 0 |  |  |  |  |  | not built | not measured |
| Worst setup slack of the routed SA control, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not built | not measured |
| Worst hold slack of the routed SA control, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not built | not measured |
| Routing and DRC violations of the routed SA control | at most 0 |  |  |  |  |  | not built | not measured |
| Largest output distance from VCM while the code is formed | at most 50 | 35.247 | mV | ss_cold | 7.1508 | 35.247 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| CLK falls of the step bench that give no complete conversion | at most 0 | 0 |  | tt | 0 | 0 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Conversions whose D or thermometer lines move while DONE is high | at most 0 | 0 |  | tt | 0 | 0 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Offset searches that end at a bound, get the wrong decision at a bound, or see no full decision | at most 0 | 0 |  | ss_cold sample 1 | 0 | 0 | extracted SA core | met |
| Half the difference of the residue errors at +Vref and -Vref, each mismatch sample | at most 3 | 0.051547 | mV | tt sample 9 | 0.00032775 | 0.051547 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Decisions taken before the DAC settled within Vref/64 | at most 0 | 0 |  | tt | 0 | 0 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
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
| tt | 1.302 | 1.284 | 1.320 | 0.87 |
| ss_cold | 1.377 | 1.370 | 1.383 | 0.54 |
| ss_hot | 1.621 | 1.602 | 1.640 | 0.73 |
| ff_cold | 1.101 | 1.091 | 1.112 | 1.00 |

The mismatch bench converts −Vref, +Vref, −Vref/2, +Vref/2, −Vref/4 and +Vref/4 with mismatch in
every device, 10 samples at tt with fixed seeds. The offset is the amplifier's input offset times
about 4.5 and is the same for every code, so the back end sees it as an offset of the converter. The
gain part is held to 3 mV in every sample.

| Sample | Residue error at ±Vref, mV | Offset, mV | Gain part, mV | Capacitor-ratio error, mV |
|---|---|---|---|---|
| 1 | 4.56 | +4.56 | 0.005 | 0.31 |
| 2 | 6.31 | +6.27 | 0.037 | 0.08 |
| 3 | 13.99 | -13.97 | 0.020 | 0.41 |
| 4 | 5.66 | +5.62 | 0.042 | 0.15 |
| 5 | 0.40 | +0.37 | 0.035 | 0.23 |
| 6 | 28.99 | -28.94 | 0.046 | 0.14 |
| 7 | 1.12 | +1.09 | 0.026 | 0.22 |
| 8 | 11.79 | -11.79 | 0.000 | 0.19 |
| 9 | 2.86 | +2.81 | 0.052 | 0.15 |
| 10 | 10.17 | +10.11 | 0.051 | 0.43 |

These samples differ from those of earlier runs with the same seeds, because the merged SA core
draws one mismatch value for each merged device and so moves the random sequence of every device
drawn after it. Sample 6 draws an amplifier offset of about 6.4 mV.

### CI time

The CI run above took 22.7 minutes of wall time on 8 cores. Its whole-stage runs add up to 160.5
CPU-minutes, each run's time taken from its folder's first and last file, and the process times
that `time` printed add up to 157.5 CPU-minutes of user time for the whole of CI. Both are inside
the plan's 30 minutes and 200 CPU-minutes, and a 2-core machine would take about 80 minutes. The
SA core's configuration took about 1 minute and the two planted faults a few seconds each.

| Bench | Runs | Longest run, s | Sum, CPU-min |
|---|---|---|---|
| aperture | 4 | 227 | 13.7 |
| clkgen | 4 | 87 | 5.5 |
| conversion | 4 | 116 | 7.3 |
| mismatch | 10 | 97 | 15.7 |
| offset | 60 | 18 | 11.1 |
| ota | 1 | 1 | 0.0 |
| power | 1 | 152 | 2.5 |
| ramp | 16 | 312 | 73.5 |
| stability | 4 | 6 | 0.4 |
| stage | 4 | 136 | 8.4 |
| startup | 4 | 266 | 15.6 |
| step | 4 | 111 | 6.8 |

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
