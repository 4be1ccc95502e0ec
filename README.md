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

RESULTS_TABLE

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
