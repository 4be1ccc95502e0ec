# Arran

Arran is a 10-bit, 1 MS/s charge-redistribution SAR ADC hard macro on IHP SG13G2. It samples
on-die supply and sensor voltages for accelerator dies between telemetry bursts, so it spends most
of its life asleep. Its main figure is wake-up: from power-down (PD) to a valid code in 1.5 us,
while leaking 0.5 uA or less from AVDD, VREF and VCM together in PD. PD also stops the
controller's clock inside the macro, so the host may leave CLK running.

The converter is single-ended with bottom-plate sampling. A binary cap_cmim array of 1024 unit
capacitors (bit k has 2^k units, plus one terminating unit) samples VIN on its bottom plates while
its top plate is held at VCM. The bit switches then throw each plate to ground or VREF and the
comparator tests the top plate against VCM, MSB first. PD drives the analog power-down directly,
so the bias starts while the controller synchronises PD and takes a 6-cycle first sample. In PD
the controller's clock stops at the kit's clock-gate cell (sg13g2_lgcp_1), and each register group
has a gate of its own that opens only in the cycles where the group changes.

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

The figures below were made by the clean-clone CI run of commit 2035e2e, `make test` (which runs
`signoff run signoff/comparator.toml` and `signoff run signoff/arran.toml`), at the corners named,
with the controller's RTL in d_cosim. The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C,
passives wcs) and ff_hot (ff, 1.32 V, 100 C, passives bcs). AVDD and DVDD are one supply on
separate pins. The comparator core (bias, preamp and latch) is simulated from its extracted layout
(capacitance only) in every bench that reaches it, and the other blocks from their schematics with
estimated wire loads. The noise deck alone uses the core's schematics. The model takes its
parameters from block decks that it runs at the same corner. The controller's own figures come
from its routed netlist: at gate level in Icarus for its power converting, and on the kit's cell
transistors for its current asleep. The datasheet, `doc/datasheet.md`, gives the same figures as a
user guide.

The 16 DC inputs and the wake-up inputs sit a quarter LSB off their code centres, alternately above
and below, so an ideal converter reads 0.4667 LSB of code error on them and any error of a quarter
LSB moves a code.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Netlist | Status |
|---|---|---|---|---|---|---|---|
| Code error after an endpoint fit, 16 DC inputs, 1 MS/s | 1 LSB | 0.4667 | 0.4667 | 0.4667 | dc | schematic blocks, extracted core | met |
| Wake-up, PD release to the first code within 1 LSB of the reference, worst of six releases, one from a long sleep | 1.5 us | 1.17 | 1.17 | 1.17 | wake | schematic blocks, extracted core | met |
| Bias start-up to 2%, worse of PD release and a 1 us supply ramp | 500 ns | 71 | 216 | 42 | bias | extracted core | met |
| Power-down current, AVDD + VREF + VCM | 0.5 uA | | | 0.182 | pd | schematic blocks, extracted core | met |
| Active AVDD current at 1 MS/s | 300 uA | 63.5 | | | dc | schematic blocks, extracted core | met |
| Comparator offset, \|mean\| + 3 sigma of 30 fixed-seed samples | 12 mV | 8.47 | 9.89 | 7.99 | offset | extracted core | met |
| SNDR at -1 dBFS near 48 kHz (dB) | 54 dB min | 57.5 | 57.6 | 56.9 | model | model, parameters from the extracted core and schematic blocks | met |
| Model against transistors on the DC set, from the same run as the code error | 1 LSB | 0 | 0 | 1 | dc | model against schematic blocks and extracted core | met |
| Controller bench against the model (68,842 checks) | 0 failures | 0 | | | logic | RTL in Icarus, cocotb | met |
| Unknown controller outputs after reset (Icarus) | 0 | 0 | | | reset | RTL | met |
| Controller route violations | 0 | 0 | | | flow | routed controller | met |
| Controller setup and hold slack, worst of slow and fast, 5% derate | 0 ns min | 1.190, 0.058 | | | flow | routed controller | met |
| Code error at 2 MS/s (stretch) | 1 LSB | 0.4667 | 0.4667 | 0.4667 | dc2 | schematic blocks, extracted core | met |
| Comparator input noise, an estimate from .noise (stretch) | 0.3 mV rms | 0.180 | 0.177 | 0.220 | noise | schematic core | met |
| Preamp output common mode at ff, 100 C, 1.08 V (the project's own) | 0.6 V min | | | 0.625 | noise | schematic core | met |
| Controller codes differing between gate level and RTL, 8 conversions at 1 MS/s and 8 at 2 MS/s (the project's own) | 0 | 0 | | | flow | routed controller in Icarus | met |
| Controller DVDD power converting at 1 MS/s, OpenROAD's typical Liberty estimate (the project's own) | 40 uW | 25.82 | | | flow | routed controller, gate-level workload | met |
| Controller DVDD asleep, CLK running at 16 MHz, code 0 (the project's own) | 10 uA | 0.403 | 0.246 | 3.317 | asleep | routed controller on cell transistors | met |
| Share of that current drawn by the running CLK (the project's own) | 1 uA | 0.368 | 0.243 | 0.616 | asleep | routed controller on cell transistors | met |

The model's offset at ff_hot is -0.30 LSB, against between -0.25 and +0.25 LSB for the
transistors, so at ff_hot eight inputs that sit a quarter LSB below their code centre convert one
code lower in the model. The agreement row reads 1 LSB there, at its limit.

### Supply currents

Currents drawn from each supply, from the same CI run unless the Bench column says otherwise.
A negative current flows out of the pin.

| Supply | State | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| AVDD | converting at 1 MS/s, uA | 63.45 | 43.73 | 97.03 | dc |
| VREF | converting at 1 MS/s, uA | 1.440 | 1.544 | 1.344 | dc |
| VCM | converting at 1 MS/s, uA | -0.105 | -0.119 | -0.093 | dc |
| DVDD, output inverters | converting at 1 MS/s, uA | 0.094 | 0.073 | 0.239 | dc |
| DVDD, controller | converting at 1 MS/s, uA | 21.5 | 18.9 | 24.6 | flow (typical, slow and fast Liberty views) |
| AVDD | asleep, nA | 6.28 | 4.31 | 181.7 | pd |
| VREF | asleep, nA | -0.002 | 0.001 | -0.18 | pd |
| VCM | asleep, nA | -0.33 | -0.28 | -0.02 | pd |
| DVDD, output inverters | asleep, uA | 0.0006 | 0.00002 | 0.086 | pd |
| DVDD, controller | asleep, CLK running, uA | 0.403 | 0.246 | 3.317 | asleep |
| All supplies | asleep, uA | 0.410 | 0.251 | 3.585 | pd and asleep |

The controller's DVDD converting is OpenROAD's Liberty estimate on the routed netlist with the
flow's parasitics, from a gate-level workload of 8 conversions at 16 MHz: 25.82 uW with the
typical view (1.2 V, 25 C), 20.45 uW with the slow view (1.08 V, 125 C) and 32.51 uW with the fast
view (1.32 V, -40 C), each divided by its view's supply. The slow and fast views stand in for
ss_cold and ff_hot and are not those corners. The fast view leaks as at -40 C, so at ff_hot add up
to the 2.70 uA that the controller leaks there with its clock stopped (asleep bench, settled
current). At 2 MS/s the typical estimate is 51.60 uW. The pd figures at tt and ss_cold come from
`signoff sim signoff/arran.toml pd --corner CORNER`, run once outside CI on the same tree, since the
pd row judges ff_hot alone. The whole macro asleep at ff_hot is signoff's figure macro_asleep_ua
(pd_current, the output inverters' DVDD and the controller asleep). It is above the 0.5 uA that the
specification sets for AVDD, VREF and VCM, because the controller's DVDD stays live in PD and its
cells leak 2.7 uA at ff_hot. No row bounds it until the controller's supply is switched. At tt and
ss_cold the whole macro asleep is 0.410 and 0.251 uA, nearly all of it the controller.

The Walden figure of merit, P / (2^ENOB x 1 MS/s), over all supplies (AVDD, VREF, VCM and DVDD
with the controller), with ENOB from the model's SNDR at -1 dBFS and the currents above, is
168 fJ/step at tt (103.3 uW, ENOB 9.27), 111 fJ/step at ss_cold (69.1 uW, ENOB 9.28) and
284 fJ/step at ff_hot (162.0 uW, ENOB 9.16, or 290 fJ/step with the controller's leakage at
100 C). The controller is 25%, 30% and 20% of that power.

### Other figures

Figures that no row bounds, from the same run:

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Offset (untrimmed), LSB, and gain error (untrimmed), %, of the endpoint line | -0.2606, 0.0509 | -0.2606, 0.0509 | -0.2606, 0.0509 | dc |
| The same of an ideal converter on the DC set | -0.2606, 0.0509 | | | `tests/test_dcset.py` |
| Core current (bias and preamp, strobe low), uA | 60.3 | 40.9 | 93.2 | bias |
| Bias node within 2% after PD release (in the converter), ns, worst release | 72.5 | 167.5 | 47.5 | wake |
| Long-sleep state at the first release: top plate, MSB and LSB plates, V | 0.407, 0.359, 0.031 | 0.141, 0.712, 0.197 | 1.032, 0.176, 0.032 | wake |
| Largest difference from the wake-up reference code, LSB | 0 | 0 | 0 | wake |
| Preamp gain | 6.28 | 5.77 | 6.03 | noise |
| Noise of the preamp and of the latch, mV rms (schematic estimate) | 0.170, 0.061 | 0.169, 0.055 | 0.196, 0.099 | noise |
| Model SFDR, dBc, and ENOB, bits | 68.9, 9.27 | 69.0, 9.28 | 69.0, 9.16 | model |
| Model largest DNL and INL, LSB | 0.65, 0.48 | 0.65, 0.48 | 0.65, 0.48 | model |
| Controller cells (without fill) and cell area, um^2 | 180, 3,467 | | | flow |

`signoff run signoff/comparator.toml` ends SIGNOFF PASS (DRC clean, LVS match, the decision time
at 0.2 mV past the trip point 2.5, 5.2 and 1.7 ns at tt, ss_cold and ff_hot against 10 ns, and the
dropped latch via caught by LVS). `signoff run signoff/arran.toml` ends SIGNOFF PASS: every row of
the specification and of the project's own is met at every corner it names, and the four planted
faults of that configuration are caught: the start-up gate by bias_startup, the half-bit CDAC by
sndr, the kept trial bit by logic_bench, and the clock gate enabled by RST_N alone by
controller_asleep_switching, at every corner. `signoff/pending` holds three open items of the
project's own: the run time of the wake bench, the simulator's time-step aborts, and the VREF
source requirement, which comes with the drawn array.

### Run times

From the same CI run, on this 8-core machine with every run sharing it, each run's wall time:

| Bench | Wall time under the full run |
|---|---|
| dc (transistors and the model's block decks) | 374 to 381 s |
| dc2 | 352 to 379 s |
| wake | 466 to 473 s |
| pd (ff_hot) | 45 s |
| asleep | 34 to 44 s |
| offset, one sample | 11 to 12 s |
| model | 17 to 22 s |
| bias | 18 to 22 s |
| noise | 2 s |
| flow (reading the routed controller, gate-level runs and power) | 2 s |
| logic | 2 s |

The whole of `.ci/run`, on a clean clone of main with an empty HOME, took 19 min 56 s of wall time
and 94.5 CPU-minutes (5,669 s of user and system time), within the 20-minute aim and the 120
CPU-minute aim. The run before it, of the same benches at commit c752d8c, took 18 min 20 s and
90.9 CPU-minutes and failed only because the two asleep rows did not say that their deck has no
AVDD. The last CI run before this change took 149 CPU-minutes. The agree bench, whose transistor
run repeated the dc bench's, is gone (about 27 CPU-minutes), and `make` now builds the routed
controller once (55 to 70 s of wall time on two cores) instead of the flow bench. The new parts
cost little: the asleep bench 34 to 44 s a corner, the gate-level runs and power about 1 s, and
the clock-gate fault a flow rerun and three asleep runs, 176 s for the whole faults check. The
wake bench is the one whole-converter run over the 420 s budget, at 466 to 473 s, which is listed
in `signoff/pending`.

The inputs beyond the range (`benches/overrange.sp`, VREF + 50 mV and then -50 mV) are a bench of
the project's own with no row, so `signoff run` does not run it. With `signoff sim
signoff/arran.toml overrange --corner CORNER` it gave code 1023 above VREF and code 0 below
ground at tt, ss_cold and ff_hot before the controller's clock was gated, and again at tt after.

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
make          # builds everything from source: the CDAC netlist, the DC stimulus, the d_cosim library, the core's GDS, the routed controller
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
| `make offset-slow-hot` | the offset bench over 30 fixed-seed samples at ss, 1.08 V and 100 C | `doc/mismatch.md` |
| `make dc-mismatch` | the whole converter's DC set over 8 samples at tt and ss_cold | `doc/mismatch.md` |
| `make layout-png` | the picture of the drawn core in `doc/comparator_layout.png` | |
| `make plots` | the wake bench and the model at tt, and the datasheet's plots (matplotlib from PyPI in `build/plots-venv`) | `doc/datasheet.md` |
| `make logic` | the controller's cocotb bench against the model, alone | |
| `make flow` | the controller through the stock OpenROAD flow in `build/flow`, with its CDL (part of `make`) | |

## Layout

Every analog leaf is drawn by one short KLayout script under `layout/` from the kit's PCells,
and every converter bench simulates its capacitance extraction. The shared drawing primitives
are in `layout/draw.py`, and the three small cells share the two-row drawer in
`layout/smallcell.py`. `make layout` draws them all into `build/layout/`.

| Leaf | Script | Size, um | Area, um^2 | Extracted devices | Row on the block alone |
|---|---|---|---|---|---|
| arran_cdac, 1,024 units of 1.14 x 1.15 um cap_cmim, 132 dummies | `layout/cdac.py` | 100.88 x 118.59 | 11,963 | 1,156 cap_cmim (132 dummies), 78 capacitors | cdac_weight_error, cdac_top_load |
| arran_comparator, bias, preamplifier and latch | `layout/comparator.py` | 66.50 x 73.91 | 4,915 | 112 MOS, 3 rppd | decision_time (comparator.toml) |
| arran_switchbank, the 11 bottom-plate switches | `layout/switchbank.py` | 86.52 x 35.55 | 3,076 | 277 MOS | bank_settle |
| arran_sequencer | `layout/sequencer.py` | 19.80 x 35.45 | 702 | 48 MOS | sequencer_gaps |
| arran_sampler, VIN gates, top switch, trim unit | `layout/sampler.py` | 52.69 x 11.23 | 592 | 112 MOS, 1 cap_cmim | sampler_spread |
| arran_clkgate | `layout/clkgate.py` | 11.31 x 14.85 | 168 | 14 MOS | clkgate_delay |
| arran_pdbuf | `layout/pdbuf.py` | 6.55 x 10.37 | 68 | 6 MOS | pdbuf_delay |
| arran_outinv, 12 in the macro | `layout/outinv.py` | 3.83 x 8.05 | 31 | 2 MOS | outinv_edge |

The drawn analog leaves come to 21,854 um^2 with the 12 output inverters. The VCM decoupling
capacitor (about 2 pF of cap_cmim, some 1,420 um^2) is a device of the analog top, not a leaf,
and is drawn with the macro. The array places bits 9 to 4 common-centroid about both axes, bits 3
to 0 and the terminating unit at the centre, each trunk under its own column's plates, and every
unit on a TopMetal1 strap. Its trunks leave the south edge 1 um apart, while the switch bank's
plate outputs sit 6.78 um apart, so the macro assembly must fan the trunks out to the bank and
the sampler.

`signoff/comparator.toml` signs the core off alone, with its dropped-via fault, and
`signoff/drawn.toml` signs off the other leaves (DRC, LVS, extraction and a row on each block
alone, with the array's planted drawing fault). `layout/rules.py` measures LU.b and the spacing
beside wide metal on every leaf (`make rules`); the array holds no N+ area, so LU.b does not apply
there. `make layout-png` draws the pictures below.

![The drawn comparator core](doc/comparator_layout.png)

![The drawn capacitor array](doc/cdac_layout.png)
