# Design notes

These notes keep each failure met while building Arran, with its cause and its fix, and the
leakage table of every block in power-down. Figures name the command and corner that made them.

## Controller and co-simulation

| What failed | Cause | Fix |
|---|---|---|
| Verilator stopped with `BADVLTPRAGMA` | A comment line starting with the word "Verilator" is read as a pragma | The comment was reworded |
| `$isunknown` flagged fully known outputs in Icarus 13 | Icarus 13 returns 1 for some known concatenations | The testbench tests `(^{...}) !== 1'bx` instead |
| Icarus rejected a function with output arguments | Icarus does not support them | A task is used |
| `ngspice vlnggen` left no library under the expected name and still exited 0 | It names the library after a `.v` source, so with only `.sv` sources it writes a hidden `.so` | `rtl/Makefile.inc` renames the library and fails unless exactly one comes out |
| Measures in `.control` wrote files instead of comparing | `>` and `<` are redirections there | `gt` and `lt` are used |
| Vectors vanished after `linearize` | `linearize` makes a new plot | Vectors are defined after it |
| hold, strobe_en and every bit read high for the first nanosecond | d_cosim outputs stay at 0 until the model's first step, and the wrapper's outputs are inverted | Harmless inside reset; the smoke bench measures widths after the first rise |
| The testbench's phase wait raced the model's edge counter | Both were read on the same edge | The testbench waits 1 ns |

The controller's registers all reset to 0, because that is also the state the compiled model starts
in inside d_cosim, where it sees no reset edge at time zero. The PD synchroniser is therefore
stored as an active-high "awake" pair, cleared at once by PD or RST_N and released on the second
falling CLK edge. This is the same logic as a pair of flops set by PD.

## Array, sampler, switches and sequencing

| What failed | Cause | Fix |
|---|---|---|
| Sampler delay spread of 13.4 ns at ss_cold (`benches/blocks/sampler.sp`), against 2 ns | MSB VIN gate of 4/8 um peaked at 11.4 kohm near VIN = 0.55 V, where both devices sit near threshold | The NMOS and PMOS conductance curves were fitted and the MSB gate moved to 40/56 um: 1.62 ns at ss_cold |
| Tracking error of 0.5 LSB after a falling step | The 1/2 um top switch is about 10 kohm at VCM, against 2.2 pF | The top switch is 2/8 um |
| `gap_en_samp_ns` of -0.04 ns at ff_hot, and bit-switch gates still on 12 ps into the VIN gate turn-on | The feedback thresholds sat at mid-rail, and the bit-switch gates lag `en` | Feedback inputs are wide NMOS with weak PMOS stacks, and the VIN gates wait on a slow copy of `en` |
| The power-down operating point failed at tt | The plates and the top plate float in PD | The leakage bench adds `.option rshunt=1e13` (about 0.2 nA at ff_hot); the converter benches start with PD low instead |
| A charge-injection figure that depended on VIN by 3 mV | It was taken after the VIN gates had opened, ignoring the top plate's parasitic | It is taken just before the VIN gates open: 1.4 to 2.1 uV of spread, an offset only |
| The wake bench's operating point failed | PD was high at time zero, so the plates floated | The wake bench starts with PD low and asserts it after two cycles |

The top switch injects -1.0 to -1.5 mV (1.2 to 1.9 LSB) onto the top plate, the same at every VIN.
It shows as the converter's offset.

### Power-down leakage of the array side, ff_hot

From `signoff sim build/dev/c.toml pdleak --corner ff_hot` (the array side alone, CLK toggling,
VIN at 0.4 V), with each device's current read from the operating point.

| Block (count) | Off device or stack | VDS in PD | Leakage each |
|---|---|---|---|
| bit switch (11) | NOR4 PMOS stack, 1 um, two off | 1.08 V | 1.9 nA (1.2 nA where bit = 1) |
| bit switch (11) | PD inverter PMOS pair | 1.27 V | 0.79 nA |
| bit switch (11) | feedback PMOS pair | 1.27 V | 0.79 nA |
| bit switch (11) | NAND4 NMOS stack | 1.1 V | 0.38 nA (0.66 nA where bit = 1) |
| bit switch (11) | en inverter and feedback NMOS pairs | 1.27 V | 0.23 nA each |
| bit switch (11) | VREF PMOS switch, gate at AVDD | 0.6 V | 0.1 to 0.2 nA |
| sequencer | en driver PMOS pair, 2 um | 1.27 V | 3.5 nA |
| sequencer | samp driver PMOS pair, 1.5 um | 1.27 V | 2.8 nA |
| sequencer | three PMOS stacks in the non-overlap logic | 1.1 V | 2.2 nA each |
| sequencer | top_on PMOS pair | 1.27 V | 1.4 nA |
| sequencer | other inverters | 1.1 to 1.32 V | 0.2 to 0.9 nA each |
| strobe gate | strobe driver PMOS pair, 3 um | 1.27 V | 5.5 nA |
| strobe gate | PD inverter PMOS pair, NAND3 NMOS stack | 1.27 V | 0.79 nA, 0.39 nA |
| PD buffer | pd_b PMOS pair, pd_a NMOS pair | 1.27 V | 2.0 nA, 0.68 nA |
| sampler | top switch PMOS | 0.39 V | 0.14 nA |
| sampler | VIN gates into the floating plates | 0.2 to 0.37 V | up to 1.5 nA, drawn from VIN and not counted |

The total is 88.8 nA from AVDD, and -0.18 nA and -0.14 nA from VREF and VCM. The bit switches
take about 48 nA, the sequencer 18 nA, the strobe gate 7 nA and the PD buffer 3 nA, and junction
and gate leakage make up the rest. In PD the plates float at 0.03 to 0.18 V and the top plate at
1.06 V.

## Comparator core

| What failed | Cause | Fix |
|---|---|---|
| The NAND output latch repeated the last decision at inputs up to about 1 mV | The NAND latch loaded the StrongARM's two outputs unequally, depending on the state it held | Minimum-size inverters buffer both StrongARM outputs ahead of a NOR SR latch |
| About 100 uA in PD from the output latch | The symmetric SR latch left the operating point at mid-rail and stayed there with the strobe held low | One NOR pull-down is twice its twin's width, so the latch starts at a rail (checked at all three corners) |
| About 500 nA of PD leakage with 0.5 um bias and tail NMOS | Longer sg13_lv NMOS have a lower threshold, and a stacked tail still leaked about 6.6 nA/um | Bias and tail NMOS at L = 0.13 um, with wide stacked devices: 94.7 nA for the core at ff_hot |
| The noise estimate read 5 mV | `onoise_total` is already rms unless `sqrnoise` is set, and its square root had been taken | It is used directly |
| The offset bench stopped with "timestep too small" at node vcm in 1 to 3 of 30 mismatch samples at ss_cold | The VCM pin's 10 ohm and the bus's 20 fF made a 0.2 ps node that took the latch's kickback straight onto the comparator's reference input, and the step control stalled there | About 2 pF of cap_cmim decouples VCM in arran_analog, and the offset bench carries it too, with tolerances of 100 pA and 10 uV (`abstol`, `vntol`). Each measure alone left some samples failing: a 0.2 ns step cap, the looser tolerances, trap integration, gmin of 1e-10, reltol of 1e-3 and the decoupling |
| The wake bench reported a bias start-up of 1577 ns at ff_hot although every code was right | Strobe kicks of about 9 mV on nbias, one record step long, fell outside the 2% band | The reader averages nbias over 20 ns before applying the band |

The preamp's gain is 5.0 to 6.3, below the plan's 8. Its pair runs at an Id/gm of about 49 mV,
and more gain would take the output common mode below 0.6 V at ff, 100 C and 1.08 V. The headroom
was kept, and the offset and noise figures still meet their rows. The bias current is 23.6 uA at
ff_hot, above the plan's 10 to 20 uA.

### Power-down leakage of the comparator core, ff_hot

From `benches/blocks/comparator_pd.sp` at ff_hot, a transient read 2 us into PD.

| Device | VDS in PD | Leakage |
|---|---|---|
| bias NMOS stack, 32/0.13 um, both off | 1.32 V (middle node 0.061 V) | 28.7 nA |
| bias start-up injector, off | 1.32 V | 1.45 nA |
| bias PMOS, 4/1 um, off | 1.32 V | 1.03 nA |
| preamp tail stack, 48/0.13 um, both off | 0.72 V (middle node 0.048 V) | 38.6 nA |
| latch tail stack, 4 um, strobe low | 1.23 V | 3.6 nA |
| latch buffers, NOR latch and output inverters, one off device each | 1.32 V | 24.2 nA in all |

The core leaks 94.7 nA in all (bias 31.7 nA, preamp 38.7 nA, latch 24.2 nA).

## Whole converter

In power-down at ff_hot the whole converter draws 184 nA from AVDD, and -0.18 nA and -0.12 nA
from VREF and VCM (`signoff sim signoff/arran.toml pd --corner ff_hot`, CLK running, VIN at
mid-scale, mean from 3 us to 4 us). This is the array side (89 nA) plus the comparator core
(95 nA), so the blocks' own leakage tables account for it.

The code error at ss_cold is 0.867 LSB (`dc`, ss_cold) although the transfer is nearly ideal.
The offset there is -0.98 LSB and the gain error -0.10%, so the code transitions lie close to the
code centres that the DC set uses, and a drift of 0.1 LSB across the range flips the top two codes.
A converter with no nonlinearity at all can show up to 1 LSB on this figure when its offset falls
half-way between codes, so the margin at this corner is small.
