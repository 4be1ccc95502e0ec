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
