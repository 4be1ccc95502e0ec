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

Every figure below is from the schematic (no layout is extracted yet), made by
`signoff run signoff/arran.toml` at the corners named, with the controller's RTL in d_cosim. The
corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, passives wcs) and ff_hot (ff, 1.32 V,
100 C, passives bcs). AVDD and DVDD are one supply on separate pins.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| Code error after an endpoint fit, 16 DC inputs, 1 MS/s | 1 LSB | 0 | 0.867 | 0 | dc | met |
| Wake-up, PD release to the first code within 1 LSB of the settled code, worst of six releases | 1.5 us | 1.17 | 1.17 | 1.17 | wake | met |
| Bias start-up to 2%, worse of PD release and a 1 us supply ramp | 500 ns | 53 | 194 | 29 | bias | met |
| Power-down current, AVDD + VREF + VCM | 0.5 uA | | | 0.185 | pd | met |
| Active AVDD current at 1 MS/s | 300 uA | 62.1 | | | dc | met |
| Comparator offset, mean + 3 sigma of 30 fixed-seed samples | 12 mV | 7.9 | 9.55 | 7.17 | offset | met (schematic; the row asks for the extracted core) |
| SNDR at -1 dBFS near 48 kHz | 54 dB | | | | model | not built |
| Model against transistors on the DC set | 1 LSB | | | | agree | not built |
| Controller bench against the model | 0 failures | | | | logic | not built |
| Unknown controller outputs after reset (Icarus) | 0 | 0 | | | reset | met |
| Controller route violations, setup and hold slack | 0, 0 ns, 0 ns | | | | flow | not built |
| Code error at 2 MS/s (stretch) | 1 LSB | 0 | 0.800 | 0 | dc2 | met |
| Comparator input noise, an estimate from .noise (stretch) | 0.3 mV rms | 0.165 | 0.164 | 0.191 | noise | met |

Figures that no row bounds, from the same run:

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Offset (untrimmed), LSB | -2.0 | -0.98 | -2.0 | dc |
| Gain error (untrimmed), % | 0.00 | -0.10 | 0.00 | dc |
| VREF current at 1 MS/s, uA | 1.24 | 1.34 | 1.14 | dc |
| AVDD current at 1 MS/s, uA | 62.1 | 42.5 | 95.5 | dc |
| Bias current, uA | 16.6 | 11.8 | 23.6 | bias |
| Bias node within 2% after PD release (in the converter), ns | 52.5 | 77.5 | 37.5 | wake |
| Mean comparator offset, mV (sigma) | -0.40 (2.50) | -0.53 (3.01) | -0.47 (2.24) | offset |

`signoff run` ends SIGNOFF OPEN: every item that fails is listed in `signoff/pending`, which
also lists the parts of the specification that are not built yet (the drawn comparator core, the
model, the controller's flow, three planted faults and the datasheet).

### Run times

On this 8-core machine, one bench at one corner (`signoff sim signoff/arran.toml BENCH --corner
tt`) takes:

| Bench | Wall time at tt |
|---|---|
| dc | 10 min 11 s |
| dc2 | 8 min 28 s |
| wake | 9 min 16 s |
| pd (ff_hot, its only corner) | 55 s |
| offset, one sample | 79 s |
| bias | 3 s |
| noise | 1 s |

The whole `signoff run signoff/arran.toml` took 31 min 43 s of wall time (203 CPU-minutes), over
the 30-minute aim for CI. The 90 offset samples take more than half of the CPU time.
The whole of `.ci/run`, on a clean clone of main with an empty HOME, took 33 min 12 s of wall
time (its `signoff run` 32 min 51 s of that), also over the 30-minute aim; it passed, ending
SIGNOFF OPEN with the same figures as above.

## Building and testing

You need the tools that this machine provides on its PATH: ngspice 45 (with d_cosim and
`ngspice vlnggen`), Verilator, Icarus Verilog, Yosys with read_slang, the IHP SG13G2 PDK under
`$PDK_ROOT`, and `signoff`, the project's sign-off tool. `signoff` is not part of this repository
but the project needs it: `make test` ends by running it, and only its last line, SIGNOFF PASS,
is a sign-off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

```
make          # builds everything from source: the CDAC netlist, the DC stimulus, the d_cosim library
make test     # pytest, the controller's Icarus tests, then signoff run on signoff/arran.toml
```

`.ci/run` installs the packages it uses, runs `make` and `make test`, and prints
`signoff/pending`.
