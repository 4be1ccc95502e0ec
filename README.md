# Arran

Arran is a 10-bit, 1 MS/s charge-redistribution SAR ADC hard macro on IHP SG13G2. It samples
on-die supply and sensor voltages for accelerator dies between telemetry bursts, so it spends most
of its life asleep. Its main figure is wake-up: from power-down (PD) to a valid code in 1.5 us,
while leaking 0.5 uA or less from AVDD, VREF and VCM together in PD.

The converter is single-ended with bottom-plate sampling. A binary cap_cmim array of 1024 unit
capacitors (bit k has 2^k units, plus one terminating unit) samples VIN on its bottom plates while
its top plate is held at VCM. The bit switches then throw each plate to ground or VREF and the
comparator tests the top plate against VCM, MSB first. PD drives the analog power-down directly,
so the bias starts while the controller synchronises PD and takes a 6-cycle first sample.

```
  VIN --1k--> arran_sampler --+--> arran_cdac (2^k units + C_T) --top--+--> arran_comparator --cmp-->+
                               |                                        |    (bias, preamp, latch)    |
  VREF --> arran_bitswitch x11 +                     VCM --top switch---+          ^ strobe           |
              ^ en, bits                                                           |                  |
  hold --> arran_sequencer (top switch, VIN gates, bit switches in order)   arran_clkgate <-- CLK     |
  PD  ---> arran_pdbuf --> pd_a, pd_b (bias, preamp, latch, strobe, switches off)                     |
              ^                                                                                       |
  CLK, RST_N, PD --> arran_sar (SystemVerilog, DVDD) --> hold, strobe_en, bits --> arran_outinv ------+
                                                     --> DOUT[9:0], DRDY
```

## Results

The figures below were made by the clean-clone CI run (commit a9b530b, the same figures as at b397b70), `make test` (which runs
`signoff run signoff/comparator.toml` and `signoff run signoff/arran.toml`), at the corners named,
with the controller's RTL in d_cosim. The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C,
passives wcs) and ff_hot (ff, 1.32 V, 100 C, passives bcs). AVDD and DVDD are one supply on
separate pins. The comparator core (bias, preamp and latch) is simulated from its extracted layout
(capacitance only) in every bench that reaches it, and the other blocks from their schematics with
estimated wire loads. The noise deck alone uses the core's schematics. The model takes its
parameters from block decks that it runs at the same corner. The datasheet, `doc/datasheet.md`,
gives the same figures as a user guide.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Netlist | Status |
|---|---|---|---|---|---|---|---|
| Code error after an endpoint fit, 16 DC inputs, 1 MS/s | 1 LSB | 0 | 0 | 0 | dc | schematic blocks, extracted core | met |
| Wake-up, PD release to the first code within 1 LSB of the reference, worst of six releases | 1.5 us | 1.17 | 1.17 | 1.17 | wake | schematic blocks, extracted core | met |
| Bias start-up to 2%, worse of PD release and a 1 us supply ramp | 500 ns | 71 | 216 | 42 | bias | extracted core | met |
| Power-down current, AVDD + VREF + VCM | 0.5 uA | | | 0.182 | pd | schematic blocks, extracted core | met |
| Active AVDD current at 1 MS/s | 300 uA | 63.4 | | | dc | schematic blocks, extracted core | met |
| Comparator offset, \|mean\| + 3 sigma of 30 fixed-seed samples | 12 mV | 8.47 | 9.89 | 7.99 | offset | extracted core | met |
| Preamp output common mode at ff, 100 C, 1.08 V (the project's own) | 0.6 V min | | | 0.625 | noise | schematic core | met |
| SNDR at -1 dBFS near 48 kHz (dB) | 54 dB min | 57.5 | 57.6 | 56.9 | model | model, parameters from the extracted core and schematic blocks | met |
| Model against transistors on the DC set | 1 LSB | 0 | 0 | 0 | agree | model against schematic blocks and extracted core | met |
| Controller bench against the model (68,842 checks) | 0 failures | 0 | | | logic | RTL in Icarus, cocotb | met |
| Unknown controller outputs after reset (Icarus) | 0 | 0 | | | reset | RTL | met |
| Controller route violations | 0 | 0 | | | flow | routed controller | met |
| Controller setup and hold slack, worst of slow and fast, 5% derate | 0 ns min | 1.654, 0.071 | | | flow | routed controller | met |
| Code error at 2 MS/s (stretch) | 1 LSB | 0 | 0 | 0 | dc2 | schematic blocks, extracted core | met |
| Comparator input noise, an estimate from .noise (stretch) | 0.3 mV rms | 0.180 | 0.177 | 0.220 | noise | schematic core | met |

Figures that no row bounds, from the same run:

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Offset (untrimmed), LSB | 0 | 0 | 0 | dc |
| Gain error (untrimmed), % | 0.00 | 0.00 | 0.00 | dc |
| VREF current at 1 MS/s, uA | 1.44 | 1.54 | 1.34 | dc |
| AVDD current at 1 MS/s, uA | 63.4 | 43.7 | 97.0 | dc |
| Core current (bias and preamp, strobe low), uA | 60.3 | 40.9 | 93.2 | bias |
| Bias node within 2% after PD release (in the converter), ns | 62.5 | 97.5 | 47.5 | wake |
| Largest difference from the wake-up reference code, LSB | 0 | 0 | 0 | wake |
| Preamp gain | 6.28 | 5.77 | 6.03 | noise |
| Noise of the preamp and of the latch, mV rms (schematic estimate) | 0.170, 0.061 | 0.169, 0.055 | 0.196, 0.099 | noise |
| DVDD current at 1 MS/s (output inverters only), uA | 0.094 | 0.073 | 0.239 | dc |
| Model SFDR, dBc, and ENOB, bits | 68.9, 9.27 | 69.0, 9.28 | 69.0, 9.16 | model |
| Model largest DNL and INL, LSB | 0.65, 0.48 | 0.65, 0.48 | 0.65, 0.48 | model |
| Controller cells (without fill) and cell area, um^2 | 272, 4,010 | | | flow |

`signoff run signoff/comparator.toml` ends SIGNOFF PASS (DRC clean, LVS match, the decision time
at 0.2 mV past the trip point 2.5, 5.2 and 1.7 ns at tt, ss_cold and ff_hot against 10 ns, and the
dropped latch via caught by LVS). `signoff run signoff/arran.toml` ends SIGNOFF PASS: every row of
the specification is met at every corner it names, and the three planted faults of that
configuration are caught (the start-up gate by bias_startup at 1,047 to 2,000 ns, the half-bit CDAC
by sndr at 20.7 dB, the kept trial bit by logic_bench with 5,832 failed checks). `signoff/pending`
holds two open items of the project's own, the run time of the whole-converter benches and the
simulator's time-step aborts.

### Run times

From the last CI run (commit a9b530b), on this 8-core machine with every run sharing it, each
run's wall time:

| Bench | Wall time under the full run |
|---|---|
| dc | 517 to 550 s |
| dc2 | 497 to 538 s |
| wake | 634 to 696 s |
| agree | 526 to 554 s |
| pd (ff_hot) | 56 s |
| offset, one sample | 16 s on average (90 samples) |
| model | 28 to 42 s |
| flow | 113 s |
| bias | 17 to 22 s |
| noise | 3 to 4 s |
| logic | 4 s |

The whole of `.ci/run`, on a clean clone of main with an empty HOME, took 23 min 31 s of wall
time and 149 CPU-minutes (8,940 s of user and system time), within the 30-minute aim and the
150 CPU-minute budget, but with no margin. The run before it, of the same benches at commit
b397b70, gave every figure above unchanged in 21 min 29 s and 135 CPU-minutes, so the CPU time
moves by about 10% from run to run on this machine. Each whole-converter run has a budget of 420
s under a full run, and none meets it now that twelve of them overlap: the dc, dc2, wake and agree
runs take 497 to 696 s. This is listed in `signoff/pending`. An earlier run took 160
CPU-minutes, 50 of them in the offset bench, which now strobes at 32 MHz (see Mismatch runs,
section Comparator offset, 200 samples).

The inputs beyond the range (`benches/overrange.sp`, VREF + 50 mV and then -50 mV) are a bench of
the project's own with no row, so `signoff run` does not run it. With `signoff sim
signoff/arran.toml overrange --corner CORNER` it gives code 1023 above VREF and code 0 below
ground at tt, ss_cold and ff_hot.

## Building and testing

You need the tools that this machine provides on its PATH: ngspice 45 (with d_cosim and
`ngspice vlnggen`), Verilator, Icarus Verilog, Yosys with read_slang, OpenROAD with the
OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout, Magic and Netgen, the IHP SG13G2 PDK under
`$PDK_ROOT`, and `signoff`, the project's sign-off tool. The tests and the controller bench run
in a Python environment that `make venv` makes in `build/venv` from PyPI (pytest and cocotb
2.1.0). `signoff` is not
part of this repository but the project needs it: `make test` ends by running it on both
configurations, and only its last line, SIGNOFF PASS, is a sign-off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

```
make venv     # the Python environment for the tests, once
make          # builds everything from source: the CDAC netlist, the DC stimulus, the d_cosim library, the core's GDS
make convert  # converts five inputs at tt on transistors and prints each code as it comes (about a minute)
make test     # pytest, the controller's Icarus tests, the layout rules, then signoff run on both configurations
```

`make convert` runs the schematic netlists with the kit's typical models in `build/convert/`:

```
VIN 0.100 V: code  127 (ideal  127.5)
VIN 0.250 V: code  319 (ideal  319.5)
```

`.ci/run` installs the packages that are missing, runs `make` and `make test`, and prints
`signoff/pending`.

Longer runs are make targets outside CI, with their results recorded in `doc/`:

| Target | What it runs | Record |
|---|---|---|
| `make crossings` | every block's shortest bench at the corner crossings | `doc/crossings.md` |
| `make offset-200` | the offset bench over 200 fixed-seed samples at tt | `doc/mismatch.md` |
| `make dc-mismatch` | the whole converter's DC set over 8 samples at tt and ss_cold | `doc/mismatch.md` |
| `make layout-png` | the picture of the drawn core in `doc/comparator_layout.png` | |
| `make plots` | the wake bench and the model at tt, and the datasheet's plots (matplotlib from PyPI in `build/plots-venv`) | `doc/datasheet.md` |
| `make logic` | the controller's cocotb bench against the model, alone | |
| `make flow` | the controller through the stock OpenROAD flow in `build/flow` | |

## Comparator core layout

The comparator core (bias, preamplifier and latch) is drawn by `layout/comparator.py` from the
kit's PCells as one cell, `arran_comparator`, 66.5 by 73.9 um (4915 um^2). The preamp and latch
input pairs are common-centroid with dummies, the preamp loads and bias mirror are matched, and
the latch is a mirror image about its axis with the twin signal tracks mirrored and shielded.
`signoff/comparator.toml` signs the core off alone (DRC, LVS, capacitance extraction and its
decision time at tt, ss_cold and ff_hot), and `signoff/arran.toml` simulates its extracted
netlist in every bench that reaches it. The noise deck alone keeps the schematics.
`layout/rules.py` measures LU.b and the spacing beside wide metal on it (`make rules`).

![The drawn comparator core](doc/comparator_layout.png)
