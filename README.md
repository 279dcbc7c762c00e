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

Figures of the clean-clone CI run of commit 4a6cca3 (`signoff run signoff/gangsample.toml`, every
block simulated from its schematic, four corners: tt, ss_cold, ss_hot, ff_cold). The table is the
run's own `spec/table.md`. A row marked "met on the schematic" whose limit asks for the extracted SA
core is not signed off until the layout exists (see `signoff/pending`).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole stage converts and amplifies (conversions failed), typical corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Whole stage converts and amplifies (conversions failed), every corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Residue error at the end of the amplify phase, full-scale step | at most 3 | 2.2795 | mV | ff_cold | 0.21454 | 2.2795 | met on the schematic |
| Slow ramp over 0.95 Vref: every decision within Vref/8 of its threshold | at most 125 | 14.844 | mV | tt segment=1 | 14.844 | 14.844 | met on the schematic |
| Slow ramp over 0.95 Vref: no residue beyond Vref | at most 1000 | 802.32 | mV | ff_cold segment=0 | 484.12 | 802.32 | met on the schematic |
| Comparator input-referred offset sigma, untrimmed, extracted SA core | at most 15 | 6.0491 | mV | ss_hot, sigma of 30 samples | 5.6406 | 6.0491 | met on the schematic |
| Sampled difference between the extracted SA branch and the MDAC branch, 1.9 MHz full-scale sine | at most 15 | 1.758 | mV | ss_hot | 0.84946 | 1.758 | met on the schematic |
| Three decisions complete with the DAC settled, from the sampling edge, extracted | at most 40 | 24.133 | ns | ss_cold | 17.782 | 24.133 | met on the schematic |
| Phase margin of the amplify loop | at least 55 | 77.343 | deg | ff_cold | 77.343 | 94.193 | met on the schematic |
| Phase margin of the common-mode loop | at least 55 | 96.918 | deg | ff_cold | 96.918 | 100.66 | met on the schematic |
| Supply power at 1.8 V | at most 4 | 1.1251 | mW | tt | 1.1251 | 1.1251 | met on the schematic |
| Conversions after the supply ramp until every conversion is correct | at most 8 | 0 | cycles | tt | 0 | 0 | met on the schematic |
| Model residue against the transistors across the ramp | at most 1.5 |  | mV |  |  |  | not measured |
| ENOB at 1.9 MHz with an ideal 8-bit back end and digital correction, model | at least 9.3 |  | bits |  |  |  | not measured (stretch) |
| Share of 1000 model draws with DNL within 0.5 LSB and no missing code | at least 99 |  | % |  |  |  | not measured (stretch) |
| Self-checking bench of the SA control, checks failed | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset, Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed SA control, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed SA control, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing and DRC violations of the routed SA control | at most 0 |  |  |  |  |  | not measured |
| Largest output distance from VCM while the code is formed | at most 50 | 36.314 | mV | ss_cold | 7.3805 | 36.314 | met on the schematic |
| Decisions taken before the DAC settled within Vref/64 | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Design phase margin of the amplify loop, which keeps the settling error under 0.1 mV per volt | at least 70 | 77.343 | deg | ff_cold | 77.343 | 94.193 | met on the schematic |
| Crossover of the amplify loop | at least 17.6 | 29.428 | MHz | ss_hot | 29.428 | 53.389 | met on the schematic |
| Operating point of the loop-gain analysis against the transient at the end of phi2 | at most 10 | 3.077 | mV | ss_cold | 0.22784 | 3.077 | met on the schematic |
| OTA gain with the outputs at 0.3 V and 1.3 V | at least 74 | 90.599 | dB | ss_cold | 90.599 | 90.599 | met on the schematic |
| OTA gain with the outputs at 1.3 V and 0.3 V | at least 74 | 90.599 | dB | ss_cold | 90.599 | 90.599 | met on the schematic |
| OTA devices out of saturation with the outputs at the extremes | at most 0 | 0 |  | ss_cold | 0 | 0 | met on the schematic |
| Gap between phi2 falling and phi1 rising | at least 0.2 | 0.3056 | ns | ff_cold | 0.3056 | 0.8434 | met on the schematic |
| Gap between phi1 falling and phi2 rising | at least 0.2 | 24.711 | ns | ss_cold | 24.711 | 25.375 | met on the schematic |

The whole stage takes 13.9 s of CPU per conversion at ss_cold (stage bench). Each
bench's runs in the same CI run are timed below by wall clock on a loaded 8-core machine. The whole CI
run took 24 minutes of wall time and 178 CPU minutes.

| Bench | Runs | Longest run, s |
|---|---|---|
| aperture | 4 | 219 |
| clkgen | 4 | 23 |
| conversion | 4 | 130 |
| offset | 60 | 17 |
| ota | 1 | 1 |
| power | 1 | 133 |
| ramp | 16 | 488 |
| stability | 4 | 6 |
| stage | 4 | 116 |
| startup | 4 | 194 |
| step | 4 | 97 |

## Using it

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45, xschem, Verilator and the sign-off tool
`signoff`, which the project does not contain. Only a run whose last line is `SIGNOFF PASS` is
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
