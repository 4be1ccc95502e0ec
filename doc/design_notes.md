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
