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

RESULTS_TABLE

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

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: sampler, sa_dac, comparator, sa_delay, mdac, ota, cmfb, bias, clkgen |
| `spice/` | upper levels: sa_core, sa_logic (the d_cosim wrapper of the control), gangsample |
| `rtl/` | sa_ctrl and its co-simulation wrapper |
| `benches/` | ngspice testbenches, one a figure group |
| `gangsample/` | measurement code that reads the benches' raw files |
| `signoff/` | the sign-off configuration, its locked limits and the list of open items |
| `doc/` | the design review and a design note for each block |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V | one supply for every block |
| INP, INN | input | VCM ± 0.5 V | differential input, ±1 V full scale |
| REFP, REFN | input | 1.3 V, 0.3 V | Vref = 1 V differential |
| VCM | input | 0.8 V | input, reference and output common mode |
| IBIAS | input | 10 µA | pushed into a diode-connected NMOS |
| CLK | input | 4 MHz, 50 % | high tracks, the falling edge samples |
| RSTN | input | low for two cycles at start | resets the SA control |
| OUTP, OUTN | output | VCM ± 0.5 V | residue, valid at the end of PHI2 |
| D2, D1, D0 | output | two's complement | −3 to +3, valid while DONE is high |
| DONE | output | | high from the end of conversion to the next tracking phase |
