# Mismatch runs

Every figure here comes from the kit's mismatch models and signoff's fixed seeds, so sample k
draws the same devices in every run of the same netlist. Each section names the command and the
netlist that made its figures.

## Comparator offset, 200 samples

`benches/offset.sp` finds the comparator's trip point by two bisections of the top-plate level.
The comparator is instantiated whole, with the VCM decoupling, the 10 ohm VCM source, the 200 ohm
and 2.2 pF top plate and the 100 ohm strobe source of the converter. Every test strobe follows a
forcing strobe at VCM - 50 mV in the first search and at VCM + 50 mV in the second, so the two
searches meet the two sides of any hysteresis and `offset_mv` is their mean. The first
search covers +-32 mV in 10 halving steps, the second +-2 mV around the first result in 6 steps,
so each ends within 0.031 mV of its trip point. A search that ends at the edge of its range stops
the run with an error. A sample takes 34 strobes at 31.25 ns, the clock of the 2 MS/s mode.

The 200-sample run is a make target, outside `make test`:

```
make offset-200
```

It runs `signoff sim signoff/arran.toml offset --corner tt --samples 200 -j 3` into
`build/offset-200` and prints the mean, sigma and |mean| + 3 sigma with
`benches/offset_stats.py`, which fails unless the statistic covers all 200 samples. Set
`OFFSET_JOBS` to run fewer samples at a time.

The run below was made with `make offset-200 OFFSET_JOBS=2`. `signoff/arran.toml` already listed
the drawn core, so it simulated the core's extracted netlist. All 200 samples ran, and the
hysteresis stayed within 0.031 mV, the last search step, in every sample. The run took 54.5 min
of wall time and 107 CPU-minutes on a shared machine, 32 s of CPU time a sample.

| Corner | Netlist | Samples | Mean, mV | Sigma, mV | \|mean\| + 3 sigma, mV |
|---|---|---|---|---|---|
| tt | extracted | 200 | 0.058 | 2.572 | 7.774 |

### 30 samples at each corner

From `signoff sim signoff/arran.toml offset --corner CORNER --samples 30`, one run for each
corner. The schematic runs were made before the core was drawn, the extracted ones after.
Every sample ran at every corner, and the hysteresis stayed within 0.031 mV in every sample.

| Corner | Netlist | Mean, mV | Sigma, mV | \|mean\| + 3 sigma, mV | CPU time a sample |
|---|---|---|---|---|---|
| tt | schematic | -0.390 | 2.487 | 7.851 | 13.9 s |
| ss_cold | schematic | -0.425 | 2.991 | 9.397 | 13.5 s |
| ff_hot | schematic | -0.470 | 2.263 | 7.259 | 13.9 s |
| ss_cold | extracted | -0.107 | 3.275 | 9.933 | 34 s |
| ff_hot | extracted | 0.135 | 2.627 | 8.017 | 34 s |

The three schematic runs, and the two extracted ones, each ran at the same time on a shared
machine, one sample at a time.

### Against the ramp bench

The previous bench ramped the top plate through 60 mV up and back down over 300 strobes, at 0.4
mV a strobe, and averaged the two trip points. Each trip point was therefore quantized to the
strobe grid, which put its offset on a 0.2 mV grid and its printed hysteresis at 0.25 or 0.65 mV.
Both benches were run on the schematic, on the same five samples at tt, with
`signoff sim CONFIG offset --corner tt --samples 5`. Their expanded netlists give the 44 MOS
devices, three rppd and the VCM cap_cmim the same width, length, threshold shift, mobility factor
and capacitance scale in each sample, so each sample draws the same mismatch in both.

| Sample | Ramp bench, mV | Bisection bench, mV | Difference, mV |
|---|---|---|---|
| 1 | 1.400 | 1.391 | -0.010 |
| 2 | -3.800 | -3.766 | +0.034 |
| 3 | 1.200 | 1.141 | -0.060 |
| 4 | 0.800 | 0.797 | -0.004 |
| 5 | -0.400 | -0.391 | +0.009 |

The ramp bench took 110 s of CPU time a sample (two samples at a time) and the bisection bench
15.2 s (one at a time), in runs made one after the other on the same shared machine. Both used
the same integration options and the same 0.1 ns step cap. A cap of 0.2 ns or 0.5 ns made the
bisection 1.5 to 2 times faster but flipped decisions within 0.06 to 0.12 mV of the trip point,
so the 0.1 ns cap was kept at first. The bench now strobes at 32 MHz with a 0.25 ns cap, to fit
the sign-off run's CPU budget. Over all 90 samples of the sign-off run (30 at each of tt, ss_cold
and ff_hot, extracted core) it came within 0.061 mV of the 16 MHz deck with the 0.1 ns cap, and
took 13.5 s a sample at ss_cold against 29 s. The 200-sample run below was made before that
change, with the 16 MHz deck.

### Where the preamp gain is least

The preamp's gain is lowest at ss, 1.08 V and 100 C (5.01 in the noise bench at that crossing),
where no locked corner runs the offset row. The 30 samples there come from

```
make offset-slow-hot
```

which runs `signoff sim signoff/arran.toml offset --corner ss_cold --at temp=100 --samples 30 -j 2`
on the extracted core (ss devices, wcs passives, 1.08 V, 100 C) and reads the statistic with
`benches/offset_stats.py`. Every sample ran, and the hysteresis stayed between -0.031 and
0.094 mV. The run took 3 min 29 s of wall time and 6.7 CPU-minutes, 13.4 s of CPU a sample.

| Crossing | Netlist | Samples | Mean, mV | Sigma, mV | \|mean\| + 3 sigma, mV |
|---|---|---|---|---|---|
| ss, 1.08 V, 100 C | extracted | 30 | -0.078 | 3.038 | 9.194 |

The figure is 23% under the specification's 12 mV, so neither the latch pair nor the preamp gain
was raised. It is below the 9.933 mV that the same netlist gives at ss_cold (0 C), so the lower
gain did not raise the offset; which device pair sets the difference was not studied.

## Sequencer gaps with mismatch

`benches/blocks/sequencer.sp` runs the hold sequencer with the sampler, array and bit switches
as on the macro, and prints four non-overlap gaps. Every gap must stay positive in every sample.

| Gap | Between |
|---|---|
| `gap_top_samp_ns` | top switch off and the VIN gates starting to open |
| `gap_samp_en_ns` | VIN gates off and the bit-switch enable starting to rise |
| `gap_en_samp_ns` | enable off and the VIN gates or top switch starting to open |
| `gap_switch_samp_ns` | MSB and bit-8 switch gates off and the VIN gates starting to open |

The bench is not in `signoff/arran.toml`, so it runs from a development configuration under
`build/dev/`, which is not committed. It includes `signoff/arran.limits.toml` for the corners,
copies the `[library]` and `[spice]` tables of `signoff/arran.toml`, names the bench, and adds one
row for each gap, so that `--samples` applies to it:

```
[[spec]]
name = "gap_top_samp"
figure = "sequencer.gap_top_samp_ns"
min = 0
unit = "ns"
samples = 30
corners = ["ss_cold", "ff_hot"]
reason = "the gaps are narrowest at the fast corner and slowest at the slow one"
```

The figures below were made with:

```
signoff sim build/dev/benches/blocks.toml sequencer --corner ff_hot --samples 30
signoff sim build/dev/benches/blocks.toml sequencer --corner ss_cold --samples 30
```

The bench starts from power-up (`tran ... uic`) and times every edge after 20 ns, because
three draws at ss_cold failed their operating point (gmin and source stepping, then the transient
operating point, with NaN on every node). An earlier run with `.option rshunt=1e12` in place of
the power-up recovered one such draw, but raised `gap_samp_en_ns` by 21 to 31 ps at ss_cold, so
the shunt was dropped.

Smallest gap in ns over 30 samples, with the cells as they stand (the sampler with its injection
trim), every sample run:

| Gap | ff_hot | ss_cold |
|---|---|---|
| `gap_top_samp_ns` | 0.122 | 0.308 |
| `gap_samp_en_ns` | 0.161 | 0.569 |
| `gap_en_samp_ns` | 0.252 | 0.618 |
| `gap_switch_samp_ns` | 0.125 | 0.325 |

Every gap stayed positive in every sample, so the sequencer was not changed. The
sample-to-sample sigma of each gap is 4 to 16 ps at ff_hot and 14 to 44 ps at ss_cold.

## DC set over mismatch

`make dc-mismatch` runs the whole converter's DC set (array, sampler, switches, sequencer and the
extracted comparator core together, with the controller in d_cosim) over 8 fixed-seed samples at
tt and at ss_cold, 4 at a time, through `benches/dc_mismatch.py`. The script writes a development
configuration with sampled rows and a copy of the dc deck that starts from power-up (`uic`),
because two draws at ss_cold found no operating point, runs `signoff sim`, and tabulates each
sample's figures from the dc reader. Each sample also runs `benches/blocks/capmatch.sp`, which measures two unit capacitors
of the array: they differ by -1.95% to +2.54% over the samples (sigma 1.54%), so the kit's
cap_cmim mismatch is drawn for every instance, as the CDAC's 1024 separate units need. Sample k
draws the same mismatch at both corners.

The table below is the earlier run, on the schematic leaves with the extracted core and the DC
set on the code centres. The run on the drawn converter follows it.

| Corner | Sample | Code error, LSB | Offset, LSB | Gain error, % |
|---|---|---|---|---|
| tt | 1 | 0.000 | 5.00 | 0.000 |
| tt | 2 | 0.000 | 2.00 | 0.000 |
| tt | 3 | 1.000 | -2.00 | 0.000 |
| tt | 4 | 1.000 | 8.00 | 0.000 |
| tt | 5 | 1.000 | 1.00 | 0.000 |
| tt | 6 | 1.000 | -2.00 | 0.000 |
| tt | 7 | 0.000 | -1.00 | 0.000 |
| tt | 8 | 1.000 | 4.00 | 0.000 |
| ss_cold | 1 | 0.000 | 5.00 | 0.000 |
| ss_cold | 2 | 0.000 | 2.00 | 0.000 |
| ss_cold | 3 | 0.467 | -3.02 | 0.102 |
| ss_cold | 4 | 1.000 | 9.00 | 0.000 |
| ss_cold | 5 | 1.000 | 2.00 | 0.000 |
| ss_cold | 6 | 1.000 | -3.00 | 0.000 |
| ss_cold | 7 | 0.867 | 0.02 | -0.102 |
| ss_cold | 8 | 0.933 | 3.98 | 0.102 |

Every sample meets the code error's limit of 1 LSB, but 10 of the 16 sit on it or within 0.14 LSB
of it, so the row has no margin over mismatch. The offset follows the comparator's random offset
(about 3 LSB sigma), and its fractional part puts some code-centred inputs next to a transition.
A code then moves by one where the array's own error there (the MSB step at mid-scale in
sample 3 at tt, for example) is a fraction of an LSB. The nominal runs, whose offset is 0 LSB,
show a code error of 0 LSB at every corner. The run took about 36 minutes of wall time on 4
cores, with other runs sharing the machine.

### On the drawn converter

`make dc-mismatch` was run again with every analog leaf simulated from its extraction and the DC
set a quarter LSB off the code centres, where an ideal converter reads 0.467 LSB. The mismatch
draws are the same as in the earlier run (sample k draws the same at both corners).

| Corner | Sample | Code error, LSB | Offset, LSB | Gain error, % | Unit cap mismatch, % |
|---|---|---|---|---|---|
| tt | 1 | 0.800 | -4.26 | 0.051 | -1.95 |
| tt | 2 | failed | | | -1.50 |
| tt | 3 | failed | | | -1.34 |
| tt | 4 | 0.533 | 3.74 | 0.051 | +0.38 |
| tt | 5 | 0.467 | 2.74 | 0.051 | -0.29 |
| tt | 6 | 0.467 | -0.26 | 0.051 | +2.54 |
| tt | 7 | 0.933 | 4.74 | 0.051 | -0.81 |
| tt | 8 | 0.467 | 0.74 | 0.051 | +1.32 |
| ss_cold | 1 | 0.933 | -4.26 | 0.051 | -1.95 |
| ss_cold | 2 | 0.467 | 3.76 | -0.051 | -1.50 |
| ss_cold | 3 | 0.933 | 4.74 | 0.051 | -1.34 |
| ss_cold | 4 | 0.467 | 3.76 | -0.051 | +0.38 |
| ss_cold | 5 | 0.467 | 2.74 | 0.051 | -0.29 |
| ss_cold | 6 | 0.867 | -0.26 | 0.051 | +2.54 |
| ss_cold | 7 | 0.600 | 4.74 | 0.051 | -0.81 |
| ss_cold | 8 | 0.467 | 1.74 | 0.051 | +1.32 |

Every sample that ran meets the 1 LSB limit, with 0.933 LSB as the largest (tt sample 7,
ss_cold samples 1 and 3). Samples 2 and 3 at tt failed: their transistor runs started, but the
model's array deck (`benches/blocks/model_array.sp`, which the dc bench runs beside them) found no
operating point for its transient ("Timestep too small; trouble with node vref") in those two
draws, so the dc bench stopped with an error and printed no code error. The same deck's AC
operating point converged, and adding `.option rshunt=1e13` or running the transient first did
not mend it; the cause was not found. The nominal decks are not affected. The script stopped
before its own table, so the table above was read from each run's log in
`build/dev/mismatch/run/spec/`. The run took about 35 minutes of wall time on 4 cores, beside the
crossings and the VREF sweep.

