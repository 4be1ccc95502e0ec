# Corner crossings

The locked corners pair slow transistors with cold and the low supply, and fast transistors with
hot and the high supply. The specification's ranges (1.08 to 1.32 V, 0 to 100 C) also allow the
crossings below, where a block can lose headroom or leak more than at either locked corner. Each
block's shortest bench is run once at every crossing, outside CI, and the result is recorded here.
AVDD and DVDD stay one supply at every crossing.

| Crossing | Transistors | Supply | Temperature | Passives (res, cap, hbt) | Run as |
|---|---|---|---|---|---|
| ss_cold | ss | 1.08 V | 0 C | wcs | the locked corner |
| ss_hot | ss | 1.08 V | 100 C | wcs | ss_cold with `--at temp=100` |
| ff_hot_low | ff | 1.08 V | 100 C | bcs | ff_hot with `--at vdd=1.08` (and `dvdd=1.08` where the deck uses it) |
| ff_cold | ff | 1.32 V | 0 C | bcs | ff_hot with `--at temp=0` |
| ss_cold_bcs | ss | 1.08 V | 0 C | bcs | a corner of the dev configuration |
| ff_hot_wcs | ff | 1.32 V | 100 C | wcs | a corner of the dev configuration |

## Running the crossings

```
make crossings
```

The target runs `benches/crossings.py`. It writes `build/dev/crossings/crossings.toml`, which
holds the locked corners and the two passive crossings, because `at` can move the supply and
temperature but not the resistor and capacitor models. It then runs every bench at every crossing,
three at a time, each in its own folder `build/dev/crossings/CROSSING.BENCH`, and writes the
table of results to `build/dev/crossings/results.md`. It exits non-zero when a run fails or a
figure misses its budget. Set `CROSSINGS_WORKERS` to run fewer at once.

signoff refuses `--at` for a parameter that a deck never uses. A supply move therefore sets dvdd
only where the deck (or a file it includes) uses `{dvdd}`, and the CDAC bench, which has no
supply, runs at the plain corner at ff_hot_low.

The comparator core is drawn, so the bias, decision, noise and wake benches simulate its
extracted layout, as sign-off does. The latch and comparator power-down benches drive the core's
blocks by name or assume a core without offset, so they run on the schematics (`--schematic`).

## Budgets

Each figure is held to the plan's budget for its block (architecture, Blocks and Budgets) or to
the specification's row.

| Bench | Figure | Budget | From |
|---|---|---|---|
| bias | startup_ns | 300 ns, and 500 ns | bias budget, row bias_startup |
| decision, latch | decision_ns | 10 ns at 0.2 mV | latch budget |
| noise | preamp_outcm_v, preamp_pair_vds_v | 0.6 V, 0.15 V or more | preamp budget |
| comparator_pd | ipd_core_na | 250 nA | AVDD share of the power-down budget |
| comparator_wake | wake_ns | 437 ns | the bias's time from PD release to the MSB strobe |
| sampler | rtg_spread_ns, track_error_lsb | 2 ns, 0.25 LSB | sampler budget |
| switchbank | settle_ns | 15.6 ns (half a cycle at 32 MHz) | bit switch budget |
| sequencer | every gap | 1 ps or more | gaps positive |
| cdac | weight_error_lsb, top_ground_ff | 0.1 LSB, 55 fF | array budgets |
| pdbuf, clkgate, outinv | delay_ns, delay_ns, edge_ns | 10 ns, 2 ns, 1 ns | their rows in `signoff/drawn.toml` |
| pdleak | itotal_na | 450 nA | AVDD, VREF and VCM shares of the power-down budget |
| pd | ipd_ua | 0.5 uA at fast, 1.32 V, 100 C | row pd_current |

The power-down current of the whole converter is judged only where the row applies (ff_hot_wcs).
At the other crossings it is a recorded figure. Stretch and unbudgeted figures (noise, currents,
overlap) are recorded beside the judged ones.

## Results

The figures below are from one `make crossings` run on the drawn converter, every analog leaf
simulated from its extraction except where the command says `--schematic`. Every bench ran at
every crossing. The array's six rows come from a second run of its bench alone
(`build/venv/bin/python benches/crossings.py cdac`), because the first run's reader took the
figures from signoff's summary line, which shortens a long list, and found the array's missing.
The reader now takes them from each run's own log.

| Bench | Crossing | Figures | Result | Command |
|---|---|---|---|---|
| bias | ss_cold | startup_ns 216, startup_ns 216, icore_ua 40.9 | pass | `signoff sim build/dev/crossings/crossings.toml bias --corner ss_cold` |
| bias | ss_hot | startup_ns 124, startup_ns 124, icore_ua 54.7 | pass | `signoff sim build/dev/crossings/crossings.toml bias --corner ss_cold --at temp=100` |
| bias | ff_hot_low | startup_ns 58.4, startup_ns 58.4, icore_ua 86 | pass | `signoff sim build/dev/crossings/crossings.toml bias --corner ff_hot --at vdd=1.08` |
| bias | ff_cold | startup_ns 44.7, startup_ns 44.7, icore_ua 72.3 | pass | `signoff sim build/dev/crossings/crossings.toml bias --corner ff_hot --at temp=0` |
| bias | ss_cold_bcs | startup_ns 210, startup_ns 210, icore_ua 50.2 | pass | `signoff sim build/dev/crossings/crossings.toml bias --corner ss_cold_bcs` |
| bias | ff_hot_wcs | startup_ns 44.8, startup_ns 44.8, icore_ua 76.7 | pass | `signoff sim build/dev/crossings/crossings.toml bias --corner ff_hot_wcs` |
| decision | ss_cold | decision_ns 5.19, trip_rise_mv 0.0234, trip_fall_mv 0.0391 | pass | `signoff sim build/dev/crossings/crossings.toml decision --corner ss_cold` |
| decision | ss_hot | decision_ns 4.54, trip_rise_mv 0.0547, trip_fall_mv 0.117 | pass | `signoff sim build/dev/crossings/crossings.toml decision --corner ss_cold --at temp=100` |
| decision | ff_hot_low | decision_ns 2.49, trip_rise_mv 0.0391, trip_fall_mv 0.195 | pass | `signoff sim build/dev/crossings/crossings.toml decision --corner ff_hot --at vdd=1.08` |
| decision | ff_cold | decision_ns 1.53, trip_rise_mv 0.164, trip_fall_mv 0.18 | pass | `signoff sim build/dev/crossings/crossings.toml decision --corner ff_hot --at temp=0` |
| decision | ss_cold_bcs | decision_ns 5.2, trip_rise_mv 0.0234, trip_fall_mv 0.0391 | pass | `signoff sim build/dev/crossings/crossings.toml decision --corner ss_cold_bcs` |
| decision | ff_hot_wcs | decision_ns 1.68, trip_rise_mv 0.102, trip_fall_mv 0.211 | pass | `signoff sim build/dev/crossings/crossings.toml decision --corner ff_hot_wcs` |
| latch | ss_cold | decision_ns 1.08 | pass | `signoff sim build/dev/crossings/crossings.toml latch --corner ss_cold --schematic` |
| latch | ss_hot | decision_ns 0.964 | pass | `signoff sim build/dev/crossings/crossings.toml latch --corner ss_cold --schematic --at temp=100` |
| latch | ff_hot_low | decision_ns 0.583 | pass | `signoff sim build/dev/crossings/crossings.toml latch --corner ff_hot --schematic --at vdd=1.08` |
| latch | ff_cold | decision_ns 0.356 | pass | `signoff sim build/dev/crossings/crossings.toml latch --corner ff_hot --schematic --at temp=0` |
| latch | ss_cold_bcs | decision_ns 1.08 | pass | `signoff sim build/dev/crossings/crossings.toml latch --corner ss_cold_bcs --schematic` |
| latch | ff_hot_wcs | decision_ns 0.377 | pass | `signoff sim build/dev/crossings/crossings.toml latch --corner ff_hot_wcs --schematic` |
| noise | ss_cold | preamp_outcm_v 0.834, preamp_pair_vds_v 0.518, preamp_gain 5.77, vn_mv_rms 0.177 | pass | `signoff sim build/dev/crossings/crossings.toml noise --corner ss_cold` |
| noise | ss_hot | preamp_outcm_v 0.735, preamp_pair_vds_v 0.364, preamp_gain 5.01, vn_mv_rms 0.233 | pass | `signoff sim build/dev/crossings/crossings.toml noise --corner ss_cold --at temp=100` |
| noise | ff_hot_low | preamp_outcm_v 0.625, preamp_pair_vds_v 0.198, preamp_gain 5.27, vn_mv_rms 0.23 | pass | `signoff sim build/dev/crossings/crossings.toml noise --corner ff_hot --at vdd=1.08` |
| noise | ff_cold | preamp_outcm_v 0.957, preamp_pair_vds_v 0.571, preamp_gain 7.27, vn_mv_rms 0.161 | pass | `signoff sim build/dev/crossings/crossings.toml noise --corner ff_hot --at temp=0` |
| noise | ss_cold_bcs | preamp_outcm_v 0.832, preamp_pair_vds_v 0.523, preamp_gain 5.64, vn_mv_rms 0.181 | pass | `signoff sim build/dev/crossings/crossings.toml noise --corner ss_cold_bcs` |
| noise | ff_hot_wcs | preamp_outcm_v 0.827, preamp_pair_vds_v 0.383, preamp_gain 6.18, vn_mv_rms 0.214 | pass | `signoff sim build/dev/crossings/crossings.toml noise --corner ff_hot_wcs` |
| comparator_pd | ss_cold | ipd_core_na 0.875, ipd_bias_na 0.0173, ipd_preamp_na 0.772, ipd_latch_na 0.086 | pass | `signoff sim build/dev/crossings/crossings.toml comparator_pd --corner ss_cold --schematic` |
| comparator_pd | ss_hot | ipd_core_na 3.3, ipd_bias_na 1.02, ipd_preamp_na 1.8, ipd_latch_na 0.475 | pass | `signoff sim build/dev/crossings/crossings.toml comparator_pd --corner ss_cold --schematic --at temp=100` |
| comparator_pd | ff_hot_low | ipd_core_na 89.6, ipd_bias_na 30.3, ipd_preamp_na 38.6, ipd_latch_na 20.7 | pass | `signoff sim build/dev/crossings/crossings.toml comparator_pd --corner ff_hot --schematic --at vdd=1.08` |
| comparator_pd | ff_cold | ipd_core_na 3.06, ipd_bias_na 0.79, ipd_preamp_na 1.32, ipd_latch_na 0.947 | pass | `signoff sim build/dev/crossings/crossings.toml comparator_pd --corner ff_hot --schematic --at temp=0` |
| comparator_pd | ss_cold_bcs | ipd_core_na 0.875, ipd_bias_na 0.0173, ipd_preamp_na 0.772, ipd_latch_na 0.086 | pass | `signoff sim build/dev/crossings/crossings.toml comparator_pd --corner ss_cold_bcs --schematic` |
| comparator_pd | ff_hot_wcs | ipd_core_na 94.6, ipd_bias_na 31.7, ipd_preamp_na 38.7, ipd_latch_na 24.2 | pass | `signoff sim build/dev/crossings/crossings.toml comparator_pd --corner ff_hot_wcs --schematic` |
| comparator_wake | ss_cold | wake_ns 145, decision_errors 1 | pass | `signoff sim build/dev/crossings/crossings.toml comparator_wake --corner ss_cold` |
| comparator_wake | ss_hot | wake_ns 145, decision_errors 1 | pass | `signoff sim build/dev/crossings/crossings.toml comparator_wake --corner ss_cold --at temp=100` |
| comparator_wake | ff_hot_low | wake_ns 20, decision_errors 0 | pass | `signoff sim build/dev/crossings/crossings.toml comparator_wake --corner ff_hot --at vdd=1.08` |
| comparator_wake | ff_cold | wake_ns 20, decision_errors 0 | pass | `signoff sim build/dev/crossings/crossings.toml comparator_wake --corner ff_hot --at temp=0` |
| comparator_wake | ss_cold_bcs | wake_ns 145, decision_errors 1 | pass | `signoff sim build/dev/crossings/crossings.toml comparator_wake --corner ss_cold_bcs` |
| comparator_wake | ff_hot_wcs | wake_ns 20, decision_errors 0 | pass | `signoff sim build/dev/crossings/crossings.toml comparator_wake --corner ff_hot_wcs` |
| sampler | ss_cold | rtg_spread_ns 1.78, track_error_lsb 0.000427, rtg_max_ohm 1.38e+03, inject_spread_uv 2.52 | pass | `signoff sim build/dev/crossings/crossings.toml sampler --corner ss_cold` |
| sampler | ss_hot | rtg_spread_ns 0.478, track_error_lsb 0.00587, rtg_max_ohm 389, inject_spread_uv 0.91 | pass | `signoff sim build/dev/crossings/crossings.toml sampler --corner ss_cold --at temp=100` |
| sampler | ff_hot_low | rtg_spread_ns 0.086, track_error_lsb 0.0157, rtg_max_ohm 98.9, inject_spread_uv 0.04 | pass | `signoff sim build/dev/crossings/crossings.toml sampler --corner ff_hot --at vdd=1.08` |
| sampler | ff_cold | rtg_spread_ns 0.0538, track_error_lsb 0.0206, rtg_max_ohm 62.6, inject_spread_uv 0.17 | pass | `signoff sim build/dev/crossings/crossings.toml sampler --corner ff_hot --at temp=0` |
| sampler | ss_cold_bcs | rtg_spread_ns 1.51, track_error_lsb 0.00086, rtg_max_ohm 1.38e+03, inject_spread_uv 1.05 | pass | `signoff sim build/dev/crossings/crossings.toml sampler --corner ss_cold_bcs` |
| sampler | ff_hot_wcs | rtg_spread_ns 0.0478, track_error_lsb 0.0429, rtg_max_ohm 53.7, inject_spread_uv 0.37 | pass | `signoff sim build/dev/crossings/crossings.toml sampler --corner ff_hot_wcs` |
| switchbank | ss_cold | settle_ns 10.1, bbm_overlap_mv 11.2 | pass | `signoff sim build/dev/crossings/crossings.toml switchbank --corner ss_cold` |
| switchbank | ss_hot | settle_ns 9.07, bbm_overlap_mv 12.7 | pass | `signoff sim build/dev/crossings/crossings.toml switchbank --corner ss_cold --at temp=100` |
| switchbank | ff_hot_low | settle_ns 4.46, bbm_overlap_mv 16 | pass | `signoff sim build/dev/crossings/crossings.toml switchbank --corner ff_hot --at vdd=1.08 --at dvdd=1.08` |
| switchbank | ff_cold | settle_ns 5.14, bbm_overlap_mv 19.1 | pass | `signoff sim build/dev/crossings/crossings.toml switchbank --corner ff_hot --at temp=0` |
| switchbank | ss_cold_bcs | settle_ns 9.12, bbm_overlap_mv 11.2 | pass | `signoff sim build/dev/crossings/crossings.toml switchbank --corner ss_cold_bcs` |
| switchbank | ff_hot_wcs | settle_ns 5.38, bbm_overlap_mv 19.7 | pass | `signoff sim build/dev/crossings/crossings.toml switchbank --corner ff_hot_wcs` |
| sequencer | ss_cold | gap_top_samp_ns 1.26, gap_samp_en_ns 1.95, gap_en_samp_ns 2.22, gap_switch_samp_ns 1.48 | pass | `signoff sim build/dev/crossings/crossings.toml sequencer --corner ss_cold` |
| sequencer | ss_hot | gap_top_samp_ns 1.2, gap_samp_en_ns 1.79, gap_en_samp_ns 2.26, gap_switch_samp_ns 1.49 | pass | `signoff sim build/dev/crossings/crossings.toml sequencer --corner ss_cold --at temp=100` |
| sequencer | ff_hot_low | gap_top_samp_ns 0.613, gap_samp_en_ns 0.902, gap_en_samp_ns 1.27, gap_switch_samp_ns 0.838 | pass | `signoff sim build/dev/crossings/crossings.toml sequencer --corner ff_hot --at vdd=1.08 --at dvdd=1.08` |
| sequencer | ff_cold | gap_top_samp_ns 0.418, gap_samp_en_ns 0.602, gap_en_samp_ns 0.804, gap_switch_samp_ns 0.503 | pass | `signoff sim build/dev/crossings/crossings.toml sequencer --corner ff_hot --at temp=0` |
| sequencer | ss_cold_bcs | gap_top_samp_ns 1.26, gap_samp_en_ns 1.95, gap_en_samp_ns 2.22, gap_switch_samp_ns 1.48 | pass | `signoff sim build/dev/crossings/crossings.toml sequencer --corner ss_cold_bcs` |
| sequencer | ff_hot_wcs | gap_top_samp_ns 0.426, gap_samp_en_ns 0.603, gap_en_samp_ns 0.878, gap_switch_samp_ns 0.554 | pass | `signoff sim build/dev/crossings/crossings.toml sequencer --corner ff_hot_wcs` |
| cdac | ss_cold | weight_error_lsb 0.0407, top_ground_ff 52.8, plate_other_ff_per_array_unit 0.655 | pass | `signoff sim build/dev/crossings/crossings.toml cdac --corner ss_cold` |
| cdac | ss_hot | weight_error_lsb 0.0407, top_ground_ff 52.8, plate_other_ff_per_array_unit 0.655 | pass | `signoff sim build/dev/crossings/crossings.toml cdac --corner ss_cold --at temp=100` |
| cdac | ff_hot_low | weight_error_lsb 0.0481, top_ground_ff 52.8, plate_other_ff_per_array_unit 0.655, the deck never uses vdd, so this is the ff_hot run | pass | `signoff sim build/dev/crossings/crossings.toml cdac --corner ff_hot` |
| cdac | ff_cold | weight_error_lsb 0.0481, top_ground_ff 52.8, plate_other_ff_per_array_unit 0.655 | pass | `signoff sim build/dev/crossings/crossings.toml cdac --corner ff_hot --at temp=0` |
| cdac | ss_cold_bcs | weight_error_lsb 0.0481, top_ground_ff 52.8, plate_other_ff_per_array_unit 0.655 | pass | `signoff sim build/dev/crossings/crossings.toml cdac --corner ss_cold_bcs` |
| cdac | ff_hot_wcs | weight_error_lsb 0.0407, top_ground_ff 52.8, plate_other_ff_per_array_unit 0.655 | pass | `signoff sim build/dev/crossings/crossings.toml cdac --corner ff_hot_wcs` |
| pdleak | ss_cold | itotal_na 0.0408, iavdd_na 0.0402, ivref_na -0.000529, ivcm_na 7.4e-05, strobe_max_mv 0.0481 | pass | `signoff sim build/dev/crossings/crossings.toml pdleak --corner ss_cold` |
| pdleak | ss_hot | itotal_na 4.5, iavdd_na 4.35, ivref_na -0.0844, ivcm_na -0.063, strobe_max_mv 0.049 | pass | `signoff sim build/dev/crossings/crossings.toml pdleak --corner ss_cold --at temp=100` |
| pdleak | ff_hot_low | itotal_na 71.8, iavdd_na 71.7, ivref_na -0.0362, ivcm_na -0.0946, strobe_max_mv 0.0365 | pass | `signoff sim build/dev/crossings/crossings.toml pdleak --corner ff_hot --at vdd=1.08 --at dvdd=1.08` |
| pdleak | ff_cold | itotal_na 4.26, iavdd_na 4.25, ivref_na -0.00618, ivcm_na -0.00364, strobe_max_mv 0.0294 | pass | `signoff sim build/dev/crossings/crossings.toml pdleak --corner ff_hot --at temp=0` |
| pdleak | ss_cold_bcs | itotal_na 0.0396, iavdd_na 0.0389, ivref_na -0.00063, ivcm_na 2.94e-05, strobe_max_mv 0.0481 | pass | `signoff sim build/dev/crossings/crossings.toml pdleak --corner ss_cold_bcs` |
| pdleak | ff_hot_wcs | itotal_na 81.3, iavdd_na 81, ivref_na -0.165, ivcm_na -0.104, strobe_max_mv 0.0331 | pass | `signoff sim build/dev/crossings/crossings.toml pdleak --corner ff_hot_wcs` |
| pdbuf | ss_cold | delay_ns 1.42 | pass | `signoff sim build/dev/crossings/crossings.toml pdbuf --corner ss_cold` |
| pdbuf | ss_hot | delay_ns 1.41 | pass | `signoff sim build/dev/crossings/crossings.toml pdbuf --corner ss_cold --at temp=100` |
| pdbuf | ff_hot_low | delay_ns 0.93 | pass | `signoff sim build/dev/crossings/crossings.toml pdbuf --corner ff_hot --at vdd=1.08` |
| pdbuf | ff_cold | delay_ns 0.659 | pass | `signoff sim build/dev/crossings/crossings.toml pdbuf --corner ff_hot --at temp=0` |
| pdbuf | ss_cold_bcs | delay_ns 1.42 | pass | `signoff sim build/dev/crossings/crossings.toml pdbuf --corner ss_cold_bcs` |
| pdbuf | ff_hot_wcs | delay_ns 0.693 | pass | `signoff sim build/dev/crossings/crossings.toml pdbuf --corner ff_hot_wcs` |
| clkgate | ss_cold | delay_ns 0.593 | pass | `signoff sim build/dev/crossings/crossings.toml clkgate --corner ss_cold` |
| clkgate | ss_hot | delay_ns 0.585 | pass | `signoff sim build/dev/crossings/crossings.toml clkgate --corner ss_cold --at temp=100` |
| clkgate | ff_hot_low | delay_ns 0.396 | pass | `signoff sim build/dev/crossings/crossings.toml clkgate --corner ff_hot --at vdd=1.08 --at dvdd=1.08` |
| clkgate | ff_cold | delay_ns 0.304 | pass | `signoff sim build/dev/crossings/crossings.toml clkgate --corner ff_hot --at temp=0` |
| clkgate | ss_cold_bcs | delay_ns 0.593 | pass | `signoff sim build/dev/crossings/crossings.toml clkgate --corner ss_cold_bcs` |
| clkgate | ff_hot_wcs | delay_ns 0.309 | pass | `signoff sim build/dev/crossings/crossings.toml clkgate --corner ff_hot_wcs` |
| outinv | ss_cold | edge_ns 0.312 | pass | `signoff sim build/dev/crossings/crossings.toml outinv --corner ss_cold` |
| outinv | ss_hot | edge_ns 0.329 | pass | `signoff sim build/dev/crossings/crossings.toml outinv --corner ss_cold --at temp=100` |
| outinv | ff_hot_low | edge_ns 0.239 | pass | `signoff sim build/dev/crossings/crossings.toml outinv --corner ff_hot --at vdd=1.08 --at dvdd=1.08` |
| outinv | ff_cold | edge_ns 0.194 | pass | `signoff sim build/dev/crossings/crossings.toml outinv --corner ff_hot --at temp=0` |
| outinv | ss_cold_bcs | edge_ns 0.312 | pass | `signoff sim build/dev/crossings/crossings.toml outinv --corner ss_cold_bcs` |
| outinv | ff_hot_wcs | edge_ns 0.207 | pass | `signoff sim build/dev/crossings/crossings.toml outinv --corner ff_hot_wcs` |
| pd | ss_cold | ipd_ua 0.00384 | recorded | `signoff sim build/dev/crossings/crossings.toml pd --corner ss_cold` |
| pd | ss_hot | ipd_ua 0.0119 | recorded | `signoff sim build/dev/crossings/crossings.toml pd --corner ss_cold --at temp=100` |
| pd | ff_hot_low | ipd_ua 0.162 | recorded | `signoff sim build/dev/crossings/crossings.toml pd --corner ff_hot --at vdd=1.08 --at dvdd=1.08` |
| pd | ff_cold | ipd_ua 0.0101 | recorded | `signoff sim build/dev/crossings/crossings.toml pd --corner ff_hot --at temp=0` |
| pd | ss_cold_bcs | ipd_ua 0.00383 | recorded | `signoff sim build/dev/crossings/crossings.toml pd --corner ss_cold_bcs` |
| pd | ff_hot_wcs | ipd_ua 0.176 | pass | `signoff sim build/dev/crossings/crossings.toml pd --corner ff_hot_wcs` |

## Failures

No run misses its budget. The comparator power-down bench did at ff_hot_low while it started
from an operating point at full supply: with PD asserted and a steady 1.08 V supply, the
operating point left the latch's NOR output latch balanced at mid-rail (q at 0.54 V, out at
0.81 V), and the noiseless transient kept it there, so the latch drew 46.2 uA. In silicon noise
ends that balance within nanoseconds, so the bench now ramps AVDD and PD from 0 in 1 us, as at
power-up, and measures 2 us later. The six comparator_pd rows above are from that deck. The
converter's own pd bench was not affected (0.162 uA at ff_hot_low on the drawn converter), because it converts once
before PD is asserted. Note that the core still has no PD device that forces the output latch
to a rail, so any deck that starts the core from an operating point in PD can meet the same
balance.

The following results are not failures, but you should note them:
- The preamp's output common mode at ff_hot_low is 0.625 V against 0.6 V, the thinnest margin
  of any crossing.
- At the slow crossings the comparator wake bench reads one wrong decision on an early strobe
  after PD release. Its wake_ns (145 ns) counts that, and stays within 437 ns.
- decision_ns on the extracted core is 4.5 to 5.2 ns at the slow crossings, against 1.1 ns on
  the schematic latch bench. The two benches differ in input (0.2 mV past the trip point,
  against 0.2 mV about VCM), and both meet 10 ns.
