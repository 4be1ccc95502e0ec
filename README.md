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
  VREF --> arran_switchbank    +                     VCM --top switch---+          ^ strobe           |
              ^ en, bits                                                           |                  |
  hold --> arran_sequencer (top switch, VIN gates, bit switches in order)   arran_clkgate <-- CLK     |
  PD  ---> arran_pdbuf --> pd_a, pd_b (bias, preamp, latch, strobe, switches off)                     |
              ^                                                                                       |
  CLK, RST_N, PD --> arran_sar (SystemVerilog, DVDD) --> hold, strobe_en, bits --> arran_outinv ------+
                                                     --> DOUT[9:0], DRDY
```

## Results

The figures below were made by the clean-clone CI run of commit 8ace2f1, `make test` (which runs
`signoff run` on `signoff/comparator.toml`, `signoff/drawn.toml` and `signoff/arran.toml` side by
side), at the corners named, with the controller's RTL in d_cosim. The corners are tt (1.2 V,
27 C), ss_cold (ss, 1.08 V, 0 C, passives wcs) and ff_hot (ff, 1.32 V, 100 C, passives bcs). AVDD
and DVDD are one supply on separate pins. Every analog leaf is drawn, and every bench that reaches
a leaf simulates its capacitance extraction, with estimated wire loads left only on the nets that
run between the leaves until the macro is assembled. The model takes its parameters from block
decks on the same extractions at the same corner. The controller's own figures come from its
routed netlist: at gate level in Icarus for its power converting, and on the kit's cell
transistors for its current asleep. The datasheet, `doc/datasheet.md`, gives the same figures as
a user guide.

The 16 DC inputs and the wake-up inputs sit a quarter LSB off their code centres, alternately above
and below, so an ideal converter reads 0.4667 LSB of code error on them and any error of a quarter
LSB moves a code.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Blocks | Status |
|---|---|---|---|---|---|---|---|
| Code error after an endpoint fit, 16 DC inputs, 1 MS/s | 1 LSB | 0.7333 | 0.4667 | 0.4667 | dc | drawn and extracted | met |
| Wake-up, PD release to the first code within 1 LSB of the reference, worst of five releases after 1 us asleep | 1.5 us | 1.17 | 1.17 | 1.17 | wake | drawn and extracted | met |
| Wake-up from the state a long sleep leaves (the project's own) | 1.5 us | 1.14 | 1.14 | 1.14 | wake_sleep | drawn and extracted | met |
| Bias start-up to 2%, worse of PD release and a 1 us supply ramp | 500 ns | 71 | 216 | 42 | bias | extracted core | met |
| Power-down current, AVDD + VREF + VCM | 0.5 uA | | | 0.175 | pd | drawn and extracted | met |
| Active AVDD current at 1 MS/s | 300 uA | 64.5 | | | dc | drawn and extracted | met |
| Comparator offset, \|mean\| + 3 sigma of 30 fixed-seed samples | 12 mV | 8.47 | 9.89 | 7.99 | offset | extracted core | met |
| SNDR at -1 dBFS near 48 kHz (dB) | 54 dB min | 57.6 | 57.6 | 56.9 | model | model, parameters from the drawn and extracted leaves | met |
| Model against transistors on the DC set, from the same run as the code error | 1 LSB | 1 | 1 | 0 | dc | model against the drawn and extracted leaves | met |
| Top plate's error at the last decision, transistors against the model (the project's own) | 0.1 LSB | 0.0738 | 0.2288 | 0.0728 | dc | model against the drawn and extracted leaves | pending at ss_cold |
| Controller bench against the model (68,842 checks) | 0 failures | 0 | | | logic | RTL in Icarus, cocotb | met |
| Unknown controller outputs after reset (Icarus) | 0 | 0 | | | reset | RTL | met |
| Controller route violations | 0 | 0 | | | flow | routed controller | met |
| Controller setup and hold slack, worst of slow and fast, 5% derate | 0 ns min | 1.190, 0.058 | | | flow | routed controller | met |
| Code error at 2 MS/s (stretch) | 1 LSB | 0.6667 | 0.7333 | 0.4667 | dc2 | drawn and extracted | met |
| Comparator input noise, an estimate from .noise (stretch) | 0.3 mV rms | 0.180 | 0.177 | 0.220 | noise | schematic core | met |
| Preamp output common mode at ff, 100 C, 1.08 V (the project's own) | 0.6 V min | | | 0.625 | noise | schematic core | met |
| Controller codes differing between gate level and RTL, 8 conversions at 1 MS/s and 8 at 2 MS/s (the project's own) | 0 | 0 | | | flow | routed controller in Icarus | met |
| Controller DVDD power converting at 1 MS/s, OpenROAD's typical Liberty estimate (the project's own) | 40 uW | 25.82 | | | flow | routed controller, gate-level workload | met |
| Controller DVDD asleep, CLK running at 16 MHz, code 0 (the project's own) | 10 uA | 0.403 | 0.248 | 3.317 | asleep | routed controller on cell transistors | met |
| Share of that current drawn by the running CLK (the project's own) | 1 uA | 0.368 | 0.243 | 0.616 | asleep | routed controller on cell transistors | met |

`signoff sim` reads a row as "met" once every leaf in its bench is drawn. Two benches still read
on the schematic: the noise deck, which includes the bias, preamplifier and latch schematics
itself because .noise needs the latch evaluated alone and the flat extraction has no such
subcircuit, and the asleep deck, whose controller is the kit's standard-cell transistors with no
layout extracted (signoff names them "simulated from the SPICE netlist").

The top-plate agreement misses its 0.1 LSB at ss_cold. There the transistors' top plate sits 0.20
to 0.23 LSB below the model's at every DC input, while the two agree within 0.07 LSB at the first
decision, so the difference grows during the conversion. Three attempts to find it are in
`doc/design_notes.md`, section Model and datasheet, and the row is on `signoff/pending`. The
agreement of the codes is met at every corner, at its limit of 1 LSB at tt and ss_cold.

The drawn leaves' own rows, in `signoff/drawn.toml` and `signoff/comparator.toml` (each on its
block alone, every other leaf in its bench drawn too):

| Row | Cell | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Largest bit weight error after a gain fit | arran_cdac | 0.1 LSB | 0.0441 | 0.0407 | 0.0481 |
| Top plate's capacitance to avss and substrate, against the 55 fF of estimates it replaces | arran_cdac | 55 fF | 52.80 | 52.80 | 52.80 |
| Spread of (1 kohm + R_TG) x C over 0 to VREF | arran_sampler | 2 ns | 0.158 | 1.781 | 0.040 |
| MSB plate within 1/4 LSB in half a cycle at 32 MHz | arran_switchbank | 15.6 ns | 6.98 | 10.12 | 4.82 |
| Smallest non-overlap gap | arran_sequencer | 0 ns min | 0.687 | 1.255 | 0.427 |
| PD to pd_a and pd_b | arran_pdbuf | 10 ns | 0.93 | 1.42 | 0.69 |
| CLK to strobe | arran_clkgate | 2 ns | 0.411 | 0.593 | 0.309 |
| Output inverter edge into its heaviest load | arran_outinv | 1 ns | 0.242 | 0.312 | 0.207 |
| Latch decision at 0.2 mV past the trip point | arran_comparator | 10 ns | 2.48 | 5.19 | 1.68 |

Each has zero DRC errors and an LVS match, and each configuration's planted fault is caught: the
dropped latch via by LVS, and the array's top-plate spine drawn 0.3 um from the avss bar by the
weight error (0.106 to 0.126 LSB).

### How the figures moved from the schematic leaves

The previous CI run (commit 2035e2e) simulated the array, sampler, switches, sequencer and small
cells as schematics with estimated wire loads, and the core extracted. Against it:

- The code error at tt went from 0.4667 to 0.7333 LSB, and at 2 MS/s from 0.4667 to 0.6667 (tt)
  and 0.7333 (ss_cold). The drawn top switch's diffusions and routing move the top-plate
  injection by +0.2 to +0.34 mV, and the trim unit, at the kit's minimum MIM area, was not
  shrunk, so the transfer shifts and more inputs cross a code. The endpoint offset at ss_cold is
  +0.76 LSB against -0.26 LSB for an ideal converter.
- The model's agreement moved from 0, 0 and 1 LSB to 1, 1 and 0 LSB.
- VREF's current converting rose from 1.44, 1.54 and 1.34 uA to 1.95, 2.06 and 1.85 uA, because
  the drawn plates' coupling adds to the charge that the bit switches move.
- The power-down current at ff_hot went from 0.182 to 0.175 uA, and the active AVDD current at tt
  from 63.5 to 64.5 uA.
- Wake-up, bias start-up, offset, noise and the controller's figures are unchanged. SNDR moved
  by less than 0.1 dB.

### Supply currents

Currents drawn from each supply, from the same CI run unless the Bench column says otherwise.
A negative current flows out of the pin.

| Supply | State | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| AVDD | converting at 1 MS/s, uA | 64.49 | 44.69 | 98.12 | dc |
| VREF | converting at 1 MS/s, uA | 1.950 | 2.061 | 1.846 | dc |
| VCM | converting at 1 MS/s, uA | -0.119 | -0.131 | -0.106 | dc |
| DVDD, output inverters | converting at 1 MS/s, uA | 0.219 | 0.189 | 0.363 | dc |
| DVDD, controller | converting at 1 MS/s, uA | 21.5 | 18.9 | 24.6 | flow (typical, slow and fast Liberty views) |
| AVDD | asleep, nA | | | 175.1 | pd |
| VREF | asleep, nA | | | -0.035 | pd |
| VCM | asleep, nA | | | 0.003 | pd |
| AVDD + VREF + VCM | asleep, uA | | 0.0038 | 0.175 | pd; ss_cold from `make crossings` |
| DVDD, output inverters | asleep, uA | | | 0.086 | pd |
| DVDD, controller | asleep, CLK running, uA | 0.403 | 0.248 | 3.317 | asleep |
| All supplies | asleep, uA | | | 3.578 | pd and asleep |

The controller's DVDD converting is OpenROAD's Liberty estimate on the routed netlist with the
flow's parasitics, from a gate-level workload of 8 conversions at 16 MHz: 25.82 uW with the
typical view (1.2 V, 25 C), 20.45 uW with the slow view (1.08 V, 125 C) and 32.51 uW with the fast
view (1.32 V, -40 C), each divided by its view's supply. The slow and fast views stand in for
ss_cold and ff_hot and are not those corners. The fast view leaks as at -40 C, so at ff_hot add up
to the 2.70 uA that the controller leaks there with its clock stopped. The pd row judges ff_hot
alone, so the CI run has no power-down figure at tt, and the ss_cold figure is the crossings' run
of the pd bench at the locked ss_cold corner. The whole macro asleep at ff_hot is signoff's figure
macro_asleep_ua (pd_current, the output inverters' DVDD and the controller asleep). It is above
the 0.5 uA that the specification sets for AVDD, VREF and VCM, because the controller's DVDD stays
live in PD and its cells leak 2.7 uA at ff_hot. No row bounds it until the controller's supply is
switched.

The Walden figure of merit, P / (2^ENOB x 1 MS/s), over all supplies (AVDD, VREF, VCM and DVDD
with the controller), with ENOB from the model's SNDR at -1 dBFS and the currents above, is
170 fJ/step at tt (105.0 uW, ENOB 9.27), 114 fJ/step at ss_cold (70.5 uW, ENOB 9.28) and
286 fJ/step at ff_hot (163.9 uW, ENOB 9.17, or 292 fJ/step with the controller's leakage at
100 C). The controller is 25%, 29% and 20% of that power.

### Other figures

Figures that no row bounds, from the same run:

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Offset (untrimmed), LSB, and gain error (untrimmed), %, of the endpoint line | -0.2606, 0.0509 | 0.7606, -0.0509 | -0.2606, 0.0509 | dc |
| The same of an ideal converter on the DC set | -0.2606, 0.0509 | | | `tests/test_dcset.py` |
| Largest top-plate error at the last decision, LSB | 0.393 | 0.629 | 0.226 | dc |
| Core current (bias and preamp, strobe low), uA | 60.3 | 40.9 | 93.2 | bias |
| Bias node within 2% after PD release (in the converter), ns, worst release | 72.5 | 172.5 | 47.5 | wake, wake_sleep |
| Long-sleep state at the release: top plate, MSB and LSB plates, V | 0.421, 0.263, 0.029 | 0.142, 0.685, 0.141 | 1.035, 0.171, 0.032 | wake_sleep |
| Largest difference from the wake-up reference code, LSB | 0 | 0 | 0 | wake, wake_sleep |
| Preamp gain | 6.28 | 5.77 | 6.03 | noise |
| Noise of the preamp and of the latch, mV rms (schematic estimate) | 0.170, 0.061 | 0.169, 0.055 | 0.196, 0.099 | noise |
| Model SFDR, dBc, and ENOB, bits | 70.1, 9.27 | 70.3, 9.28 | 70.3, 9.17 | model |
| Model largest DNL and INL, LSB | 0.70, 0.48 | 0.70, 0.48 | 0.71, 0.49 | model |
| Controller cells (without fill) and cell area, um^2 | 180, 3,467 | | | flow |

`signoff run signoff/comparator.toml` and `signoff run signoff/drawn.toml` end SIGNOFF PASS.
`signoff run signoff/arran.toml` ends SIGNOFF OPEN: every row of the specification and of the
project's own is met at every corner it names except top_plate_agreement at ss_cold, which is on
`signoff/pending`, and the four planted faults of that configuration are caught: the start-up
gate by bias_startup, the half-bit CDAC (which now redraws the array) by sndr, the kept trial bit
by logic_bench, and the clock gate enabled by RST_N alone by controller_asleep_switching, at every
corner. `signoff/pending` also holds three open items of the project's own: the run time of the
whole-converter benches and of CI, the simulator's time-step aborts, and the array's plate load
for the small bits.

### Run times

From the same CI run, on this 8-core machine with every run sharing it, each run's wall time:

| Run | Wall time under the full run |
|---|---|
| dc (transistors and the model's block decks) | 528 to 567 s |
| dc2 | 418 to 425 s |
| wake (five releases) | 561 to 576 s |
| wake_sleep (one release from a long sleep) | 93 to 97 s |
| pd (ff_hot) | 206 s |
| asleep | 36 to 38 s |
| offset, one sample | 11 to 34 s, 12.4 s on average |
| model | 56 to 62 s |
| bias | 43 to 48 s |
| noise | 2 s |
| flow, logic, reset | 0 to 2 s each |
| `signoff run signoff/drawn.toml`: DRC, LVS and extraction of 8 cells, then its rows and its fault | 19 s, 4 s and 3 s, then 182 s and 26 s |
| `signoff run signoff/comparator.toml`: DRC, LVS, extraction, its row and its fault | 16 s, 1 s, 1 s, 105 s, 56 s |
| The faults of `signoff/arran.toml` | 161 s |

Extraction costs little: `signoff extract` takes 1.1 to 1.3 s for the array (1,156 cap_cmim and
78 capacitors) and 0.9 to 1.9 s for each other leaf, so the drawn leaves cost their simulations.
The converter netlist grew from about 490 schematic MOS to 593 extracted ones, with about 2,350
coupling capacitors.

The whole of `.ci/run`, on a clean clone of main (commit 8ace2f1) with an empty HOME, took
24 min 53 s of wall time and 125.3 CPU-minutes (7,516 s of user and system time). That is within
the 25-minute aim, over the 120 CPU-minute aim and within the 150 CPU-minute limit. The run before
it, of commit 9a2b217 with the same benches and the same figures, took 26 min 53 s and
132.3 CPU-minutes while sharing its first 10 minutes with the DC mismatch and VREF sweeps outside
CI. The clean-clone run of d37c766, which shares one layout helper between two scripts and
names the KLayout call once in the Makefile (the GDS unchanged), gave the same figures in 25 min
45 s and 128.6 CPU-minutes, so the wall time lies either side of the aim. The CI run of e6913a5
failed: the start-up fault's build lost the kit's PCell library to a KLayout run beside it (`doc/design_notes.md`, section Drawn leaves); 8ace2f1 mends that. The
previous CI run with schematic leaves took 19 min 56 s and 94.5 CPU-minutes. The whole-converter
runs now take 418 to 576 s, over the 420 s budget a run, and stay on `signoff/pending`
(converter_run_time) with the three attempts made here: abstol at 100 pA, which halved the runs at
ff_hot (the long-sleep deck from 243 to 109 s), the long-sleep release in a run of its own, and
one shared pair of input inverters for the eleven bit switches (330 to 270 MOS).

The inputs beyond the range (`benches/overrange.sp`, VREF + 50 mV and then -50 mV) are a bench of
the project's own with no row, so `signoff run` does not run it. It was not run on the drawn
converter; with `signoff sim signoff/arran.toml overrange --corner CORNER` it gave code 1023 above
VREF and code 0 below ground at tt, ss_cold and ff_hot on the schematic leaves before the
controller's clock was gated, and again at tt after.

## Building and testing

You need the tools that this machine provides on its PATH: ngspice 45 (with d_cosim and
`ngspice vlnggen`), Verilator, Icarus Verilog, Yosys with read_slang, OpenROAD with the
OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout, Magic and Netgen, the IHP SG13G2 PDK under
`$PDK_ROOT`, and `signoff`, the project's sign-off tool. The tests and the controller bench run
in a Python environment that `make venv` makes in `build/venv` from PyPI (pytest and cocotb
2.1.0). `signoff` is not
part of this repository but the project needs it: `make test` ends by running it on the three
configurations side by side, and only the last line of each, SIGNOFF PASS, is a sign-off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

```
make venv     # the Python environment for the tests, once
make          # builds everything from source: the CDAC and switch-bank netlists, the DC stimulus, the d_cosim library, every drawn leaf's GDS, the routed controller
make convert  # converts five inputs at tt on transistors and prints each code as it comes (a few minutes)
make test     # pytest, the controller's Icarus tests, the layout rules, then signoff run on the three configurations
```

`make convert` extracts the drawn leaves (`signoff extract signoff/arran.toml`) and runs them with
the kit's typical models in `build/convert/`. Its inputs sit on code transitions, so each code is
one of the two beside its ideal value:

```
VIN 0.100 V: code  128 (ideal  127.5)
VIN 0.250 V: code  320 (ideal  319.5)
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
| `make vref-sweep` | the DC set at tt and ss_cold with VREF fed through 300 ohm to 10 kohm | `doc/datasheet.md`, section VREF source |
| `make layout-png` | the pictures of the drawn core and array in `doc/comparator_layout.png` and `doc/cdac_layout.png` | |
| `make plots` | the long-sleep wake bench and the model at tt, and the datasheet's plots (matplotlib from PyPI in `build/plots-venv`) | `doc/datasheet.md` |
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
