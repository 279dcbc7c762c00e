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

Figures of the clean-clone CI run of commit 5b9303e (`bash .ci/run` with an empty HOME, which ran
`signoff run` on `signoff/gangsample.toml` and `signoff/sa_core.toml`, four corners: tt, ss_cold,
ss_hot, ff_cold). Both configurations ended SIGNOFF OPEN, with every failure listed in
`signoff/pending`. The tables are the run's own `spec/table.md` with a column added for the source
of each figure. signoff calls every run that holds a schematic cell "on the schematic". In the
whole-stage benches the SA core is the extracted layout (capacitance only) and every other block is
its schematic with estimated wire loads. The offset bench holds the extracted SA core alone.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Whole stage converts and amplifies (conversions failed), typical corner | at most 0 | 0 |  | tt | 0 | 0 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Whole stage converts and amplifies (conversions failed), every corner | at most 0 | 0 |  | tt | 0 | 0 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Residue error at the end of the amplify phase, full-scale step | at most 3 | 0.25453 | mV | ss_hot | 0.058553 | 0.25453 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Slow ramp over 0.95 Vref: every decision within Vref/8 of its threshold | at most 125 | 15 | mV | tt segment=0 | 15 | 15 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Slow ramp over 0.95 Vref: no residue beyond Vref | at most 1000 | 800.21 | mV | ff_cold segment=0 | 469.89 | 800.21 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Comparator input-referred offset sigma, untrimmed, extracted SA core | at most 15 | 5.9331 | mV | ss_hot, sigma of 30 samples | 5.2913 | 5.9331 | extracted SA core | met |
| Sampled difference between the extracted SA branch and the MDAC branch, 1.9 MHz full-scale sine | at most 15 | 0.88459 | mV | ff_cold | 0.47755 | 0.88459 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Three decisions complete with the DAC settled, from the sampling edge, extracted | at most 40 | 27.051 | ns | ss_cold | 19.484 | 27.051 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Phase margin of the amplify loop | at least 55 | 77.666 | deg | ff_cold | 77.666 | 94.57 | schematic | met on the schematic |
| Phase margin of the common-mode loop | at least 55 | 96.831 | deg | ff_cold | 96.831 | 100.68 | schematic | met on the schematic |
| Supply power at 1.8 V | at most 4 | 1.1767 | mW | tt | 1.1767 | 1.1767 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Conversions after the supply ramp until every conversion is correct | at most 8 | 0 | cycles | tt | 0 | 0 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Model residue against the transistors across the ramp | at most 1.5 |  | mV |  |  |  | not built | not measured |
| ENOB at 1.9 MHz with an ideal 8-bit back end and digital correction, model | at least 9.3 |  | bits |  |  |  | not built | not measured (stretch) |
| Share of 1000 model draws with DNL within 0.5 LSB and no missing code | at least 99 |  | % |  |  |  | not built | not measured (stretch) |
| Self-checking bench of the SA control, checks failed | at most 0 |  |  |  |  |  | not built | not measured |
| Outputs unknown after reset, Icarus | at most 0 |  |  |  |  |  | not built | not measured |
| Worst setup slack of the routed SA control, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not built | not measured |
| Worst hold slack of the routed SA control, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not built | not measured |
| Routing and DRC violations of the routed SA control | at most 0 |  |  |  |  |  | not built | not measured |
| Largest output distance from VCM while the code is formed | at most 50 | 35.201 | mV | ss_cold | 7.18 | 35.201 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| CLK falls of the step bench that give no complete conversion | at most 0 | 0 |  | tt | 0 | 0 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Conversions whose D or thermometer lines move while DONE is high | at most 0 | 0 |  | tt | 0 | 0 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
| Offset searches that end at a bound, get the wrong decision at a bound, or see no full decision | at most 0 | 0 |  | ss_cold sample 1 | 0 | 0 | extracted SA core | met |
| Half the difference of the residue errors at +Vref and -Vref, each mismatch sample | at most 3 | 0.045857 | mV | tt sample 4 | 0.015133 | 0.045857 | extracted SA core, schematic MDAC, OTA and the rest | met on the schematic |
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
| Gap between phi2 falling and phi1 rising | at least 0.2 | 0.351 | ns | ff_cold | 0.351 | 1.1421 | schematic | met on the schematic |
| Gap between phi1 falling and phi2 rising | at least 0.2 | 23.311 | ns | ss_cold | 23.311 | 24.641 | schematic | met on the schematic |
| PHI2 falling after a following stage on inverted CLK samples (CLK rising + d + 0.5 ns) | at least 1 | 1.854 | ns | ff_cold | 1.854 | 2.7025 | schematic | met on the schematic |
| Delay d from CLK falling to PHI1E falling, on which a following stage's hold is timed | at least 0.4, at most 1 | 0.438 | ns | ff_cold | 0.438 | 0.8114 | schematic | met on the schematic |

The SA core's own configuration (DRC in the kit's KLayout deck and Magic's full rules, netgen LVS,
extraction with capacitance only, the planted layout fault) passed every check but one row:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| First decision, comparator clock rising to READY rising, 1 mV above the threshold | at most 1.3 | 1.639 | ns | ss_cold | 0.52618 | 1.639 | missed |

The row is listed in `signoff/pending` with its three recorded attempts (SA branch note). The core
is 24,022 µm², and each top plate carries 56 to 58 fF of wiring.

![SA core layout](doc/img/sa_core.png)

The aperture bench in the same run gives the delay from which the stage holds the source, measured
from PHI1E falling through the 200 Ω source, and the two branches' delays.

| Corner | Aperture delay, ns | SA branch, ns | MDAC branch, ns | Branch difference, mV |
|---|---|---|---|---|
| tt | 1.299 | 1.282 | 1.316 | 0.80 |
| ss_cold | 1.373 | 1.368 | 1.379 | 0.48 |
| ss_hot | 1.617 | 1.599 | 1.634 | 0.65 |
| ff_cold | 1.096 | 1.083 | 1.108 | 0.88 |

The mismatch bench converts −Vref, +Vref, −Vref/2, +Vref/2, −Vref/4 and +Vref/4 with mismatch in
every device, 10 samples at tt with fixed seeds. The offset is the amplifier's input offset times
about 4.5 and is the same for every code, so the back end sees it as an offset of the converter. The
gain part is held to 3 mV in every sample.

| Sample | Residue error at ±Vref, mV | Offset, mV | Gain part, mV | Capacitor-ratio error, mV |
|---|---|---|---|---|
| 1 | 9.73 | +9.71 | 0.015 | 0.21 |
| 2 | 3.71 | -3.69 | 0.024 | 0.19 |
| 3 | 10.42 | +10.39 | 0.033 | 0.08 |
| 4 | 4.75 | -4.70 | 0.046 | 0.11 |
| 5 | 2.97 | +2.95 | 0.021 | 0.10 |
| 6 | 16.30 | -16.26 | 0.043 | 0.20 |
| 7 | 8.64 | -8.59 | 0.042 | 0.40 |
| 8 | 7.23 | -7.20 | 0.026 | 0.34 |
| 9 | 2.74 | +2.70 | 0.040 | 0.43 |
| 10 | 1.79 | -1.75 | 0.039 | 0.31 |

### CI time

The CI run above took 50.6 minutes of wall time on 8 cores, and its runs add up to about 355
CPU-minutes, each run's time taken from its folder's first and last file. Both miss the plan's
30 minutes and 200 CPU-minutes, and on a 2-core machine the run would exceed CI's 120 minutes, so the
cost is listed in `signoff/pending`. The ramp alone takes 154 CPU-minutes although it converts 84
levels a corner against 136 before. A conversion costs 27 to 37 CPU-seconds in this run (16 runs
side by side) against 13.9 s in the first cut's CI run. With three runs side by side on an
otherwise idle machine, the stage bench at tt takes 152 s of analysis for the first cut, 170 s now
on the schematic and 208 s with the extracted SA core.

| Bench | Runs | Longest run, s | Sum, CPU-min |
|---|---|---|---|
| aperture | 4 | 493 | 31.1 |
| clkgen | 4 | 462 | 28.8 |
| conversion | 4 | 297 | 17.9 |
| mismatch | 10 | 214 | 34.2 |
| offset | 60 | 26 | 21.7 |
| ota | 1 | 1 | 0.0 |
| power | 1 | 323 | 5.4 |
| ramp | 16 | 675 | 154.5 |
| stability | 4 | 7 | 0.4 |
| stage | 4 | 243 | 15.2 |
| startup | 4 | 555 | 33.3 |
| step | 4 | 198 | 12.1 |
| sa_core (DRC, LVS, extraction, decision bench, fault) | | | about 2.5 |

After this run the clkgen bench was cut to the second clock cycle with a 50 ps step bound. At
ff_cold it then took 112 s against 462 s, and its figures moved by at most 13 ps.

## Using it

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45, xschem, Verilator, Magic, Netgen, KLayout and
the sign-off tool `signoff`, which the project does not contain. Only a run whose last line is `SIGNOFF PASS` is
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

`make layout` draws the SA core with Magic into `build/layout/`, and `make crossings` runs each
block's shortest bench and the step bench at the crossings of the specification's ranges
(`crossings/crossings.toml`), outside CI. Its results are in `doc/crossings.rst`.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: sampler, sa_dac, comparator, sa_delay, mdac, ota, cmfb, bias, clkgen |
| `spice/` | upper levels: sa_core, sa_logic (the d_cosim wrapper of the control), gangsample |
| `rtl/` | sa_ctrl and its co-simulation wrapper |
| `benches/` | ngspice testbenches, one a figure group |
| `gangsample/` | measurement code that reads the benches' raw files |
| `layout/` | the Magic script that draws the SA core |
| `signoff/` | the sign-off configurations (the stage, and the drawn SA core), the locked limits and the list of open items |
| `crossings/` | the configuration of the crossing runs |
| `tests/` | measurement tests, their cases, and the planted faults (`tests/faults/`) |
| `doc/` | the design review, the crossing runs, a design note for each block and the layout picture |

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
