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
| The cocotb controller bench counted 33 failed checks, all in a DRDY cycle (`signoff sim signoff/arran.toml logic`) | PD cleared DRDY at once through the awake pair, so PD asserted in the ready cycle cut a finished conversion's pulse to 2 to 55 ns, a runt that a host can miss | DRDY has a register of its own, cleared only by the synchronised RST_N, so a ready pulse always lasts one cycle. `tests/rtl/tb_arran_sar.sv` now checks every pulse's width (the old RTL fails it with a 5 ns pulse), and the bench reads 0 failures |
| The first flow inserted 48 hold buffers at 36 endpoints | Hold used the setup's 0.2 ns clock uncertainty, plus a 0.1 ns repair margin | A hold uncertainty of 0.1 ns and a margin of 0.05 ns gave 2 buffers and 0.0757 ns of hold slack at the fast corner (`signoff sim signoff/arran.toml flow`) |
| `report_worst_slack -corner` stopped with STA-0562 | This OpenROAD's OpenSTA calls its corners scenes | `report_checks -scenes` is used |
| The route DRC report and the antenna report were empty files after a clean route | The router writes entries only for violations | The reader takes the final violation count from the route log and requires the report to list as many |
| A PD edge 1 to 2.5 ns before the edge that ends a conversion could flag a mixed code as ready (read from the routed design's delays at the slow corner, not simulated) | PD clears the trial bits and the cycle count asynchronously, and the code register's input followed the bits 0.7 ns sooner than DRDY's followed the count | The code is loaded from a copy of the decided bits taken one edge earlier, which PD does not clear, and DRDY and the code load share one decode of the cycle. A gate-level run of that window was not made |
| The flow bench would have passed with the cmp or output delays dropped, the worst path then being an internal one with 29 ns of slack | It checked only the derate lines of the routed design's SDC | It runs `check_setup` and fails on any warning beyond pd and rst_n lacking an input delay, and counts antenna pin violations too |
| cocotb stopped with AttributeError on a 1-bit signal | cocotb 2 returns a Logic for one bit, not a LogicArray | One helper reads either |
| cocotb refused a 39.0625 ns Timer | A 1 ps precision cannot hold it | The bench compiles with 1 fs precision |
| The routed controller drew 66.6 uW from DVDD converting at 1 MS/s and 133.2 uW at 2 MS/s, and its clock ran on through PD (the flow bench's gate-level workload and power run on the routed controller of commit 14e1e59, typical Liberty) | Every one of the 41 flops was clocked on every cycle through a clock inverter of its own and a tree of nine buf_4, and PD stopped nothing | The kit's sg13g2_lgcp_1 on the inverted clock, enabled by (not PD and RST_N) or DRDY from the pins, with a gate below it for each register group that opens only in the cycles where the group changes. With the flow's default clock trees this gave 32.8 uW at 1 MS/s and 65.5 uW at 2 MS/s (`signoff sim signoff/arran.toml flow`, tt, before `flow/pre_cts.tcl`). Asleep, with PD held and CLK running at 16 MHz, the final routed controller draws 0.51 uW from DVDD, 0.47 uW of it in the clock inverter and the core gate (a one-off gate-level run outside the benches, with the same cell copy and power script, typical Liberty) |
| With the clock gated, the trees under the gates still drew 13.5 of those 32.8 uW | The flow built a root and two leaf buf_4 under every gate, even one driving five flops, and balanced the groups' latencies with buf_4 delay buffers that switch on every cycle | `flow/pre_cts.tcl` lets a gate with eight pins or fewer drive them itself. Trees of buf_2 gave 29.8 uW, and no trees at all 24.5 uW but left the core gate driving 12 pins, past the library's fanout limit of 8 (each a flow run in a scratch folder with that setting, read by the flow bench's timing and power runs, typical Liberty). A step gate for the cycle count, hold, strobe and DRDY, and two gates each for the code and the decided bits, keep every gate within 8 pins: 25.8 uW at 1 MS/s and 51.6 uW at 2 MS/s (`signoff sim signoff/arran.toml flow`, tt) |
| The flow kept a buf_4 delay buffer between the core gate and the step gate, 1.26 uW at 1 MS/s, while the code and decided gates still had trees | OpenROAD's clock tree synthesis balances latency across the trees of one clock, and `-delay_buffer_derate 0`, given through `set_cts_config` or `CTS_ARGS`, left the buffer in place | No gate has a tree, so there is nothing to balance |
| A variant of the gate's enable without DRDY left every output unknown after reset in `tests/rtl/tb_arran_sar.sv`, and the workload testbench, with RST_N driven at time zero, never converted | RST_N and PD started from their declarations or at time zero, before some processes waited on them, so an asynchronous reset missed its edge (the wake chain stayed unknown), and the stopped clock sent none either. The shipped RTL had passed only because DRDY started unknown and let unknown clock edges through | Every Icarus testbench drives RST_N, and the workload PD, out of unknown 1 ns in, as a pin does at power-up |
| The first-DRDY check read 381 ns against 380 ns for a release 1 ns after a falling edge | It timed DRDY from the check itself, 2 ns after the edge | It times DRDY's rise: 379 ns, within 19 cycles |
| Verilator's lint stopped with MULTIDRIVEN and COMBDLY | One vector was written from two blocks on different gated clocks, and the clock gate's model latched with a non-blocking assignment | Each half is a register of its own, and the model's latch assigns with `=` |
| Icarus rejected a variable named `before` | It is a SystemVerilog keyword | The variable is `previous` |
| The first clean-clone CI run with the asleep bench (commit c752d8c) ended SIGNOFF FAIL: the spec check stopped on controller_asleep and controller_asleep_switching, and the gate fault could then catch nothing | The asleep deck feeds the controller from {dvdd} alone, and a row whose corners set vdd must say why its deck never uses it | Both rows give the reason (the controller runs on DVDD alone). The next clean-clone run (2035e2e) ended SIGNOFF PASS with the fault caught |
| The planted gate fault (`tests/faults/clock_gate_reset_only.patch`, the core gate enabled by RST_N alone) read 5.04, 4.07 and 9.02 uA in the asleep deck at tt, ss_cold and ff_hot, all under the controller_asleep row's 10 uA (`signoff sim signoff/arran.toml asleep --corner CORNER` on a patched copy with the flow rerun) | The group gates below the core gate stay closed in PD, so a running core clock reaches only the gates' latches and the synchronisers, not the 41 flops that the 10 uA bound was set against | A row of the project's own, controller_asleep_switching, bounds the clock's share (the mean less the settled current) at 1 uA. The clean controller reads 0.368, 0.243 and 0.616 uA, the fault 5.00, 4.06 and 6.28 uA. A fault with PD left out of the sleep term, so that conversions run on in PD, read 8.81, 7.21 and 13.71 uA, which the 10 uA row also misses at tt and ss_cold |
| The asleep deck with code 1023 stopped at ff_hot with "Timestep too small" at 1.195 us, at an AND gate's inner node (`signoff sim signoff/arran.toml asleep --corner ff_hot --at code=1023`, the deck as it then was, reltol=1e-3) | PD rose 7.8 ns after a rising CLK edge while DRDY was still high, so the controller's asynchronous clears ran during the ready cycle. With reltol=1e-4 the same timing ran through | PD rises 0.625 cycle after a rising edge, after DRDY has fallen, and 20 cycles after RST_N so that a gated clock's later first edge still finishes the conversion. The reltol=1e-4 run and the deck as kept agree within 2% (30.92 against 31.51 uA) and read the same settled leakage, 3.25 uA |
| A `meas ... find ... at=` the transient's stop time failed with "out of interval" | The last time point can fall just short of the stop time | The asleep deck reads the code and DRDY 1 ns before the end |
| The split bench with code 1023 stopped at ff_hot with "Timestep too small" at 1.1564 us, at the inner node of the code[7] output buffer (`signoff sim signoff/arran.toml asleep_split --corner ff_hot --at code=1023`, 276 s of CPU) | Not found. It is the falling edge at which the code register loads 1023 and ten output buffers switch at once; the 272 meters are the only change from the asleep deck, which ran through at the same corner and code | None. The leakage by cell type is given for code 0, and the code 1023 total from the asleep deck |

The controller's registers all reset to 0, because that is also the state the compiled model starts
in inside d_cosim, where it sees no reset edge at time zero. The PD synchroniser is therefore
stored as an active-high "awake" pair, cleared at once by PD or RST_N and released on the second
falling CLK edge. This is the same logic as a pair of flops set by PD.

### Controller asleep on the kit's cells

`make` writes the routed controller as CDL on the kit's cell masters
(`build/flow/arran_sar.cdl`, fillers left out), and `benches/asleep.sp` simulates it on the
cells' transistor netlists: 180 cells, with the twelve output inverters as loads on a DVDD source
of their own and 20 fF on each code pin and DRDY. CLK runs at 16 MHz, and PD stays high from the
operating point on. The deck releases RST_N, lets two cycles pass and averages DVDD over the next
four. With `--at code=1023` it first converts once with cmp high, so the code register holds
ones while asleep. The settled columns are the supply current 1 ns before a rising (CLK low) and
a falling (CLK high) CLK edge, which is the leakage of the state held, and the switching column
is the mean less the average of the two (`idvdd_switching_ua`).

| Corner | Code | DVDD mean | DVDD settled, CLK low | DVDD settled, CLK high | DVDD switching |
|---|---|---|---|---|---|
| tt | 0 | 0.403 uA | 0.034 uA | 0.035 uA | 0.368 uA |
| ss_cold | 0 | 0.246 uA | 0.004 uA | 0.004 uA | 0.243 uA |
| ff_hot | 0 | 3.317 uA | 2.698 uA | 2.704 uA | 0.616 uA |
| tt | 1023 | 0.413 uA | 0.042 uA | 0.044 uA | 0.370 uA |
| ss_cold | 1023 | 0.254 uA | 0.010 uA | 0.010 uA | 0.244 uA |
| ff_hot | 1023 | 3.535 uA | 2.918 uA | 2.923 uA | 0.615 uA |

The code 0 rows come from `signoff sim signoff/arran.toml asleep --corner CORNER` and the code
1023 rows from the same with `--at code=1023`, on the clock-gated controller (commit 1949db5
with the merged benches). Each code 1023 run read back 1023 from the pins with DRDY low. What is
left with the clock stopped is the clock inverter and the core gate's CLK pin, which still see
CLK, and the leakage of the state held. At ff_hot that leakage sets the figure, and code 1023
adds 0.22 uA to it.

Before the clock was gated, the same deck read 23.01, 20.09 and 31.26 uA at tt, ss_cold and
ff_hot with code 0 (23.03, 20.13 and 31.51 uA with code 1023), of which about 28 uA at ff_hot
was the clock's switching in the 41 flops, their 41 clock inverters and the nine buf_4 of the
clock tree.

The whole macro asleep at ff_hot is the goal macro_asleep_ua, the sum of pd_current (AVDD, VREF
and VCM), outinv_asleep_hot (the pd bench's DVDD of the output inverters) and
controller_asleep_hot (the asleep deck's DVDD at ff_hot). A goal reads a row's worst figure over
its corners (spec.ROW), so each part has a stretch row at ff_hot alone. The output inverters
draw 0.034 uA from DVDD at ff_hot in the asleep deck, where they take the controller's outputs
as they are. In the converter decks they take them inverted (eleven inputs high), so their PMOS
are off and the pd bench reads 0.086 uA.

### Power-down leakage of the controller, ff_hot

From `signoff sim signoff/arran.toml asleep_split --corner ff_hot`, which runs the asleep deck
(code 0) with a 0 V meter on each cell's VDD pin, on the clock-gated controller. The sum of the
meters equals the deck's own DVDD figure (3.317 uA). The mean column includes the running
clock's switching.

| Cell | Count | nA each, CLK low | nA in all, CLK low | nA in all, CLK high | nA mean in all |
|---|---:|---:|---:|---:|---:|
| sg13g2_dfrbpq_1 | 41 | 32.37 | 1327.2 | 1327.2 | 1327.2 |
| sg13g2_buf_1 | 39 | 9.54 | 372.1 | 372.1 | 372.1 |
| sg13g2_lgcp_1 | 9 | 27.06 | 243.5 | 244.2 | 539.7 |
| sg13g2_mux2_1 | 10 | 16.94 | 169.4 | 169.4 | 169.4 |
| sg13g2_a21o_1 | 6 | 12.25 | 73.5 | 73.5 | 73.5 |
| sg13g2_dlygate4sd3_1 | 3 | 22.06 | 66.2 | 66.2 | 66.2 |
| sg13g2_a21oi_1 | 10 | 5.82 | 58.2 | 58.2 | 58.2 |
| sg13g2_or2_1 | 5 | 10.74 | 53.7 | 53.7 | 53.7 |
| sg13g2_nor2b_1 | 5 | 9.56 | 47.8 | 47.8 | 47.8 |
| sg13g2_nor2_1 | 7 | 5.82 | 40.7 | 40.7 | 40.7 |
| sg13g2_inv_1 | 9 | 3.92 | 35.2 | 40.1 | 357.6 |
| sg13g2_xnor2_1 | 2 | 16.91 | 33.8 | 33.8 | 33.8 |
| sg13g2_nand4_1 | 2 | 16.15 | 32.3 | 32.3 | 32.3 |
| sg13g2_nor3_1 | 4 | 6.85 | 27.4 | 27.4 | 27.4 |
| sg13g2_and2_1 | 3 | 8.45 | 25.4 | 25.4 | 25.4 |
| sg13g2_o21ai_1 | 4 | 5.88 | 23.5 | 23.5 | 23.5 |
| sg13g2_a221oi_1 | 1 | 13.09 | 13.1 | 13.1 | 13.1 |
| sg13g2_or3_1 | 1 | 13.01 | 13.0 | 13.0 | 13.0 |
| sg13g2_xor2_1 | 1 | 11.52 | 11.5 | 11.5 | 11.5 |
| sg13g2_nand2_1 | 8 | 1.07 | 8.6 | 8.6 | 8.6 |
| sg13g2_and3_1 | 1 | 8.45 | 8.5 | 8.5 | 8.5 |
| sg13g2_nand3_1 | 5 | 1.07 | 5.3 | 5.3 | 5.3 |
| sg13g2_nand2b_1 | 1 | 4.23 | 4.2 | 4.2 | 4.2 |
| sg13g2_a22oi_1 | 1 | 3.21 | 3.2 | 3.2 | 3.2 |
| sg13g2_tiehi | 2 | 0.48 | 1.0 | 1.0 | 1.0 |
| all | 180 | | 2698.4 | 2703.9 | 3316.8 |

The flops leak 1.33 uA of the 2.70 uA, the sg13g2_buf_1 cells 0.37 uA and the nine clock gates
0.24 uA. Of the 0.62 uA that the clock adds, the clock gates take 0.30 uA and the sg13g2_inv_1
cells, among them the clock inverter, 0.32 uA. A stopped clock
leaves about 2.7 to 2.9 uA on a live DVDD at ff_hot, so the whole macro cannot reach 0.5 uA
without a switched controller supply.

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

The offset and noise benches were reworked after the first circuit landed:

| What failed | Cause | Fix |
|---|---|---|
| The offset bench took 79 s a sample, and its offset sat on a 0.2 mV grid | It ramped the top plate at 0.4 mV a strobe over 300 strobes, so each trip point fell on the strobe grid | Two bisections of the top-plate level, each test strobe after a forcing strobe at VCM - 50 mV or VCM + 50 mV: 34 strobes, 15 s a sample on the schematic, within 0.06 mV of the ramp bench on five samples at tt (`doc/mismatch.md`) |
| A bisection with a 0.2 or 0.5 ns step cap moved the offset by up to 0.12 mV | Larger steps flipped the latch's decisions within about 0.1 mV of the trip point | The 0.1 ns cap was kept then. It became 0.25 ns with the 32 MHz strobe below, which moved no sample by more than 0.061 mV |
| The latch's noise first read 0.36 mV at the comparator input | With sp and sn held 0.3 V below AVDD, x1 and x2 sat near 0.35 V at 166 uA a side, so the input pair was in triode with a gain of 0.13 to the x nodes | sp and sn are held at AVDD, x1 and x2 0.2 V below it, and the pair's drain currents are read through the holding sources: 0.061 mV at tt |
| The sequencer bench's operating point failed in 3 of 30 mismatch draws at ss_cold, with NaN on every node | Not found. A 1e12 ohm shunt recovered one draw but raised one gap by 21 to 31 ps | The bench starts from power-up (`uic`) and times its edges after 20 ns, and all 30 draws run |

On the extracted core the offset row reads 8.51, 9.93 and 8.02 mV at tt, ss_cold and ff_hot (30
samples each, clean-clone CI run). At ss_cold that is 17% below the 12 mV limit, short of the 20%
margin aimed at. The input pairs were not enlarged, since the layout was drawn around them.

On the extracted core the offset bench takes 32 to 34 s of CPU time a sample, against 15 s on the
schematic, because of the 388 fF of wiring capacitance that the extraction adds.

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

The first circuit's code error at ss_cold was 0.867 LSB (`dc`, ss_cold, schematic core)
although its transfer was nearly ideal. The offset there was -0.98 LSB and the gain error -0.10%,
so the code transitions lay close to the code centres that the DC set uses, and a drift of 0.1 LSB
across the range flipped the top two codes. A converter with no nonlinearity at all can show up
to 1 LSB on this figure when its offset falls half-way between codes.

The injection trim in arran_sampler (one CDAC unit from top_on onto the top plate) moved the
converter's offset from -2 LSB at tt and ff_hot and -1 LSB at ss_cold to 0 LSB at all three
corners (`signoff sim signoff/arran.toml dc --corner CORNER`, extracted core). Every code of the
DC set then equals its ideal code, and every decision of a code-centred input lies at least half
an LSB, times the array's attenuation, from the comparator's trip point.

The DC set now sits a quarter LSB off the code centres, alternately above and below. An ideal
converter reads 0.467 LSB of code error, -0.26 LSB of offset and 0.051% of gain error on this set,
and the transistors read exactly that at tt and ss_cold, every code equal to the ideal converter's,
with agree_lsb 0 (`signoff sim signoff/arran.toml dc --corner tt` and `--corner ss_cold`). The last
decision of each level now lies about a quarter LSB from the trip point (0.18 mV on the top plate at
tt), where the paragraph above had half an LSB. The abort below was once seen within 0.2 mV of the
trip point. None came in these two runs.

## Drawn leaves

Every analog leaf is drawn by its own script under `layout/` and simulated from its capacitance
extraction in every converter bench. The failures below were met while drawing them.

| What failed | Cause | Fix |
|---|---|---|
| Every cap_cmim of the array and the sampler's trim unit failed DRC MIM.f (1,156 items) | A 1.14 by 1.14 um MIM is 1.2996 um^2, under the kit's minimum of 1.30 um^2 a device | The unit is 1.14 by 1.15 um (1.311 um^2) in `cells/make_cdac.py` and in the trim unit. The 1.15 um side runs along the 3.28 um row pitch, so the 2.58 um column pitch keeps the Metal5 plates 0.24 um apart |
| TopMetal1 width errors on the dummy straps once the unit grew | The array script took the PCell's square as 1.14 um on both sides | The script takes both sides of the MIM from the unit's w and l |
| The array's outer columns came out heavy, 0.81 LSB of weight error on p9 | The first straps ended 1.2 um past the outer plates, and each outer unit gained about 79 aF to top from its plate edge's fringe | Metal5 bars on avss 0.24 um outside the outer columns, under the straps, so that every column sees a neighbour: 0.17 LSB |
| The east column still 17 aF a unit heavy, all on p9 (0.088 to 0.096 LSB, found by extracting a copy with one plate a column) | The outermost trunk has no trunk beyond it, so its fringe reached the strap run to the spine; the spine's distance mattered little | An avss Metal3 guard track under each side bar stands in for that neighbour: 0.041 to 0.048 LSB |
| The top plate's load to avss and substrate was 55.9 fF, over the 55 fF budget | The dummy straps (7.6 fF), the west dummy column's strap (4.2 fF) and the strap run to the spine | The west strap ends stop at the bar and the dummy row straps move out by 0.185 um: 52.8 fF |
| The array's extraction held a node `untied_substrate`, tied to ground through 1e15 ohm, with every plate's capacitance to substrate on it | The array had no substrate tie, so Magic could not join the substrate to avss, and the plates' 0.66 fF a unit of load floated in simulation | Two ptap1 ties under the avss bar. The model's reader refuses any element but units and capacitors, so such a netlist fails the dc and model benches |
| Off-grid via shapes (DRC V2 to V4) in the array's centre columns | Track offsets of 0.2125 um | Track positions are rounded to the 5 nm grid |
| Minimum-area errors M1.d, M2.d and M3.d, and pSD.b spacing, in the sampler, the switch bank and the small cells | Short pin drops, single-strip plate segments and a 0.6 um gap between PMOS PCells | Drops and segments run at least 0.22 um past their line or 0.6 um long, inner strips get a Metal1 pad, and PMOS rows are 0.7 um apart |
| The sampler bench on the extraction took 184 s at tt against 12 s on the schematic | At abstol 1 pA its 112 single-finger devices needed 5 to 15 times the Newton iterations | The sampler bench sets abstol=1e-10 (43 s), and its figures match the 1 pA run to four digits |
| The strobe-gate bench stopped with "Timestep too small" at ss_cold | A 20 ps print step | A 50 ps step in the small cells' benches |
| The model's injection deck, driven by the sequencer, read 3.7 fC (-2.2 LSB of offset) at tt against the transistors' near-zero offset | It read the top plate as the VIN gates began to open, while their own gate edge was already kicking the plates by 0.13 V | The deck reads the top plate's charge before the hold edge and once the bank has settled the plates at VREF and ground, since the VIN gates' injection leaves the top node's charge alone: 0.083 fC at tt on the schematic leaves |
| The three small cells' scripts repeated the same 139 lines (`duplicates`) | Each was copied from the first | `layout/smallcell.py` draws a two-row cell from a table, and each script holds its table alone; the three GDS are identical to the copies' |
| The CI run of e6913a5 failed: the start-up fault's build (`make layout` in its copy) stopped with "'NoneType' object has no attribute 'cell_index'", while the same build alone drew every leaf | The kit's PCell library, which KLayout loads at every start, writes each PCell's preprocessed code to a fixed name in the temporary directory (for example `via_stack_code_pre.py`) and deletes it after loading, so the four fault copies that redraw the layouts side by side deleted each other's files and SG13_dev was left unregistered. Six `make layout` runs at once with an empty HOME failed three times in six | The Makefile gives each recipe that starts KLayout with the kit a temporary directory of its own (`mktemp -d`, removed on exit). Six runs at once then drew every leaf, twice in a row |

The array's planted fault (`tests/faults/cdac_spine_close.patch`) draws the top plate's spine
0.3 um from the east avss bar instead of 6 um, a slip that LVS passes, and the weight error then
reads 0.106 to 0.126 LSB. A trunk run under a top-plate strap was tried first, in the gap between
plates and along a row channel, but the estimated error came to only 0.03 to 0.07 LSB, under the
row at some corner, because the neighbouring Metal5 plates shield such a trunk from the strap.

The drawn sampler moves the top-plate injection by about +0.2 to +0.34 mV (up to 0.4 LSB), two
thirds of it from the top switch's drawn diffusions and the rest from 0.33 fF of top to top_on and
0.15 fF of top to top_on_b in the routing. The trim unit is already at the MIM.f minimum, so it
was not made smaller, and the converter's offset follows the extraction.

## Simulator settings

| What failed | Cause | Fix |
|---|---|---|
| A whole-converter run took 713 to 830 s under a full sign-off run | reltol=1e-4 on about 490 PSP devices, whose evaluation is 86% of the run time (the array's 1024 units cost nothing measurable) | reltol=1e-3 in `benches/converter.inc` for every converter deck. The top plate 0.3 ns before each of 20 strobes stayed within 0.004 LSB of the reltol=1e-4 run at ss_cold and within 0.03 LSB at ff_hot |
| With reltol=1e-3 the dc deck at ss_cold gave two codes one higher than with reltol=1e-4 | Those decisions came within 3 uV of the comparator's trip point, where any change of step decides the other way | None needed for the setting. The trim below moved the offset so that no code-centred input decides near the trip point |
| XSPICE's trtol of 1 (set wherever a bridge or d_cosim is present), restored to 7 with `xtrtol`, was a third faster | It let the latch's regeneration be under-resolved: at ff_hot a residue of -0.58 LSB was decided as positive | Dropped. trtol stays at ngspice's value of 1 for these decks |
| Trapezoidal integration at reltol=1e-3 | 20% faster, but the top plate moved 0.04 LSB from the reltol=1e-4 run, twice as far as with Gear | Gear is kept |
| The KLU solver | It was many times slower on the converter (0.13 us simulated in the time SPARSE took for 3.5 us) | SPARSE is kept |
| The asleep deck took 154 s at tt (`signoff sim signoff/arran.toml asleep --corner tt`) | reltol=1e-4 and a 0.2 ns step on the routed controller's 2,430 MOS | reltol=1e-3 and a 1 ns step in `benches/asleep.sp`: 60 s, and idvdd_ua 23.15 against 23.65 uA |
| The converter's operating point failed at ss_cold once the core was extracted (gmin and source stepping and the transient operating point all failed, with NaN on the top plate) | d_cosim's outputs read 0 until its first step, which the output inverters turn into hold, so the top switch is off and the top plate has no DC path | `.option rshunt=1e13` in `benches/converter.inc` (65 fA at VCM). The operating point then converged at tt, ss_cold and ff_hot, at ss_cold by source stepping |
| The operating point still failed in 2 of 8 DC mismatch draws at ss_cold, with NaN spreading from node to node and the kit's rppd model warning that its vmax was exceeded | Not found. itl1=1000, gminsteps, srcsteps and their combination all failed | The DC mismatch run starts its deck from power-up (`tran ... uic`), and all 16 draws ran. The nominal decks keep their operating point: from power-up the first conversion at 2 MS/s and ss_cold was not settled (dc2 code error 4.66 LSB) and a PD glitch at power-up read as a release in the wake record |
| The dc deck's operating point failed at tt (gmin stepping, source stepping and the transient operating point all failed) once the first DC level moved from 20.5 to 20.75 LSB, while it still converged at ss_cold and ff_hot | d_cosim's outputs read 0 until its first step, so the operating point sees hold high with the top switch open, and the top plate has only leakage and the 1e13 ohm shunts to set it | `benches/dc.sp` and `benches/dc2.sp` set hold, strobe_en and the bit lines to the controller's reset levels with `.ic`, which closes the top switch and the VIN gates for the operating point alone. The dc deck's operating point then converged by gmin stepping at tt, ss_cold and ff_hot, with the top plate at VCM (ngspice on the deck that `signoff sim signoff/arran.toml dc --corner tt` wrote, with each corner's header) |
| Transient aborts with "Timestep too small" and a step of 6.25e-21 s | The step is ngspice's minimum (1e-11 of the 5 ns maximum step) cut by 8 once more, so Newton failed at every step down to the minimum. Both aborts seen here came while the latch regenerated, 0.8 to 2.7 ns after a strobe. At 1.25265 us in the dc deck at ss_cold (extracted core, before rshunt) the input was within 0.2 mV of the trip point, with sp and sn near the metastable point, and gmin=1e-11, rshunt, looser abstol and vntol or a 2 ns step limit each let the run through, while reltol=1e-4 and trapezoidal integration did not. At 15.7508 us in a trial netlist run with trtol=7 the input was 173 mV, and the abort stayed at the same instant with itl4=50, gmin=1e-11, rshunt=1e12, abstol=1e-10 with vntol=1e-5, and a 2 ns step limit | Not found. The trim keeps every decision of the project's own inputs at least a third of a millivolt from the trip point, and trtol=7 is no longer used. No abort was seen with the settings now in use, but inputs that nobody chose can still meet one, so this stays on signoff/pending |

| Whole-converter runs at ff_hot took 693 to 1,064 s on the drawn leaves, about twice those at tt and ss_cold (`signoff run signoff/arran.toml --only spec`, eleven runs at a time on eight cores) | The extracted leaves' single-finger devices leak enough at ff_hot to need many more Newton steps at ngspice's 1 pA abstol (7,039 against 6,134 timepoints in the long-sleep wake deck, and more iterations per point) | abstol=1e-10 in `benches/converter.inc`: the long-sleep wake deck at ff_hot took 109 s against 243 s with the same figures, and dc2 at tt and dc at ss_cold gave the same codes, currents and agreement. The pd deck sets 1 pA again, since it sums nanoampere leakages, and reads 0.175176 uA as before |
| The clean-clone CI run with every leaf drawn took 26 min 53 s and 132.3 CPU-minutes, over the 25-minute and 120 CPU-minute aims (the previous, schematic leaves: 19 min 56 s and 94.5) | The converter netlist grew from about 490 MOS to 593 extracted ones with some 2,350 coupling capacitors, each gate finger a device, and the whole-converter runs take 420 to 622 s each | Three attempts, kept, that did not reach the aims: abstol=1e-10 (the long-sleep deck at ff_hot from 243 to 109 s alone, and dc at ff_hot from 922 s in a sign-off run without it to 567 s in CI with it), the long-sleep release in its own bench beside the five others, and one shared pair of input inverters for the eleven bit switches (330 to 270 MOS). The clean-clone CI run of 8ace2f1, with the same benches and alone on the machine, took 24 min 53 s and 125.3 CPU-minutes, within the wall-time aim and still over the CPU aim. The item stays on signoff/pending |
| With the drawn leaves, the operating point of dc and dc2 fails at ss_cold (gmin and source stepping) and falls back to ngspice's transient operating point | Not found. The `.ic` levels now in `benches/converter.inc` still converge at tt and ff_hot | None. Both decks' codes at ss_cold are those of an ideal converter's shifted by the offset, as at the other corners, and the fallback is printed by signoff for dc2. With VREF fed through 300 ohm even the transient operating point failed at ss_cold ("trouble with node vref"), so `make vref-sweep` ran that point from power-up (`--power-up`); the model's array deck failed the same way in two DC mismatch draws at tt (Mismatch runs) |

The case reported before this work (0.85 V, then -50 mV from the dc deck's first input step, at
ss_cold) ran to the end on the landed tree, both with ngspice alone and through `signoff sim`,
so its cause could not be examined. Its decisions are all far from the trip point, so it is not the
metastable case above. It is kept as `benches/overrange.sp`, a bench of the project's own that
also gives the codes of inputs beyond the range. No row uses it, so `signoff run` skips it; with
`signoff sim` it ran through at tt, ss_cold and ff_hot, giving 1023 and 0. The dc decks now step VIN a quarter cycle clear
of every CLK edge, so no two sources set the same breakpoint. That change was not shown to matter.

## Comparator layout

| What failed | Cause | Fix |
|---|---|---|
| The first extracted core took a wrong decision at 0.2 mV to 32 mV of input (about 64 ns, `signoff sim signoff/comparator.toml decision --corner tt`) | A clock track ran beside sp in a routing channel, 3.9 fF from clk to sp against 0.5 fF to sn | The latch is drawn as a mirror image about its axis. Twin nets (sp and sn, x1 and x2, set and rst, outp and outn, inp and inn) have mirrored tracks with shield lines between groups |
| The trip point stayed 0.2 to 0.7 mV off and moved with every track reorder | Imbalances of about 0.1 fF, mainly the clock's coupling to outp against outn | Dummies beside the latch input pair. The decision bench finds the trip point after each sign and tests 0.2 mV past it |
| DRC M2.b and M3.b notches, M1.d area, pSD.b between PMOS | Short 0.2 um wires between 0.29 um via pads, strips whose via pad was the whole Metal1, PMOS pSD 0.24 um apart | Wires are 0.29 um wide, strip pads extend past the strip end, and one pSD covers the PMOS row |
| A failing check in the layout script exited with status 0 | KLayout returns 0 on SystemExit | The script prints the error and calls `sys.exit(1)` |
| `layout/rules.py` missed two wide lines facing each other | A separation check between a layer and its own wide parts does not report that pair | It takes every space on the layer over a run above 1 um and keeps those with one side on a wide part, and a test covers that case |

## Corners and wake-up

| What failed | Cause | Fix |
|---|---|---|
| The wake reader took the settled code from the second conversion after release, so a converter wrong twice in a row passed | Each release had only two conversions | Each release has three (stop time 20.5 to 26.5 us). The reference is the first conversion that starts sampling 2 us or more after release, and the reader refuses a span without one |
| The comparator power-down bench read 46.3 uA at ff, 100 C, 1.08 V (`make crossings`) | The operating point leaves the NOR output latch at mid-rail, where its 2:1 pull-down asymmetry is not enough | The bench now ramps AVDD and PD from 0 in 1 us, as at power-up, and reads 89.6 nA there; a noiseless transient keeps a balance that noise ends in silicon. The converter's own pd bench reads 0.168 uA there because it converts once before PD. The core still has no PD device forcing the latch to a rail |
| `signoff sim --at dvdd=...` stopped for decks without `{dvdd}` | signoff refuses a parameter that a deck never uses | The crossings set dvdd only where the deck uses it |
| `benches/blocks/latch.sp` read about 64 ns on the extracted core at the fast crossings | Its fixed 0.2 mV input is smaller than the drawn core's own offset | The crossings use `benches/decision.sp` on the extracted core and run the latch bench on the schematic |
| The clean-clone CI run took 160 CPU-minutes once the model, agreement, logic and flow benches joined it, against the budget of 150, and the offset bench alone took 50 of them (28 to 44 s a sample) | The offset deck strobed at 16 MHz with a 0.1 ns step cap, so its 2.1 us of simulated time needed at least 21,000 steps | The deck strobes at 32 MHz with a 0.25 ns step cap, 13.5 s a sample at ss_cold alone against 29 s. Over all 90 fixed-seed samples at tt, ss_cold and ff_hot it ran through and came within 0.061 mV of the old deck, and \|mean\| + 3 sigma moved from 8.51, 9.93 and 8.02 mV to 8.47, 9.89 and 7.99 mV (`signoff sim` with `--samples 30` at each corner) |
| The wake bench takes 454 to 480 s a corner under a full run, over the 420 s budget of a whole-converter run | Its six releases of three conversions each are 18 conversions, against the dc deck's 16, and every conversion costs the same PSP evaluations | Three attempts, none kept. XSPICE's trtol of 7 was a third faster but decided a residue of -0.58 LSB as positive at ff_hot. KLU ran the dc deck at tt past 500 s, where SPARSE took 377 s, and was stopped. Half the sleep between releases (0.5 us, 23.5 us simulated) took 455 s at tt alone, no faster, because the sleeping CLK cycles cost little. The bench keeps six releases and 1 us of sleep, and stays on signoff/pending |
| No release of the wake bench started from the state that a long power-down leaves | Every release followed 1 us of sleep, while the floating plates take milliseconds to drift to where leakage holds them | PD is high from time zero in `benches/wake.sp`, so the operating point is that state at the corner and the first release starts from it. The top plate then sits at 0.41, 0.14 and 1.03 V and the plates at 0.03 to 0.46, 0.20 to 0.71 and 0.03 to 0.19 V at tt, ss_cold and ff_hot (the deck's operating point, run for 0.3 us at each corner). The comparator's output latch comes out of it balanced and tips to a rail within 150 ns. The first code after that release was right, 1.14 us after it, at every corner, and wake_us stayed at 1.17 us (`signoff sim signoff/arran.toml wake --corner CORNER`). The bias took longest after the long sleep, 72, 168 and 47 ns against 63, 98 and 47 ns after 1 us. The run at tt took 459 s of wall time against 501 s before, each beside one other run |
| The array leakage bench put every plate near 0.37 V and the top plate at 0.36 V at ss_cold, far from the wake deck's operating point in PD, and its top plate at 0.25 V at tt against the wake deck's 0.41 V (`signoff sim` of a copy of `benches/blocks/pdleak.sp` that prints the plate voltages, at each corner) | At ss_cold its operating point failed and ngspice fell back to a transient operating point, which cannot bring floating plates to equilibrium. At tt a 50 fF capacitor stands in for the comparator on the top plate | The leakage bench is unchanged. The wake deck takes the state from its own operating point, which converged by gmin stepping at every corner, keeps the comparator on the top plate, and matches the leakage bench at ff_hot within 11 mV |

## Model and datasheet

| What failed | Cause | Fix |
|---|---|---|
| The model against the transistors read 1 LSB at tt (`signoff sim signoff/arran.toml agree --corner tt`): the model gave 281, 412, 873 and 1004 where the transistors gave 282, 413, 872 and 1003 | The model carried one fixed-seed draw of the kit's capacitor mismatch, comparator noise and kT/C, which the nominal transient does not have | The agree bench compares the transistors with the model without mismatch, noise or kT/C, and prints the full model's codes in its log. It then read 0 LSB at tt, ss_cold and ff_hot |
| The half-bit CDAC fault could not reach the SNDR row | `cells/make_cdac.py` exited 1 unless it wrote 1024 units, so the fault's build step failed, and a crash is no catch | The count check moved from the generator to `test_committed_array_has_binary_unit_counts` in `tests/test_model.py`, which reads the committed netlist, so a wrong count still fails CI. The generator now always writes what it is given |
| The DNL plot of a noisy record came to 97 kB | A dense antialiased trace | `doc/plots.py` writes 64-colour palette PNGs of 11 to 24 kB |
| With the DC set a quarter LSB off the code centres, the model and the transistors differed by 1 LSB at ff_hot, at the limit of the agreement row (clean-clone CI run of 2035e2e, dc at ff_hot): the model gave 85, 216, 347, 478, 609, 740, 871 and 1002 where the transistors gave one code more | The model puts the converter's offset at -0.30 LSB at ff_hot (0.50 fC of top-switch injection from the array deck), and the eight inputs a quarter LSB below their code centre cross a code there, while the transistors' offset lies between -0.25 and +0.25 LSB. On the code-centred set the same error was hidden | Not mended. The row is met at 1 LSB. The injection that the array deck measures at ff_hot is about 0.05 LSB or more too large for the whole converter, and its cause was not studied |
| The top plate's error at the last decision differed from the model's by 0.226 LSB at ss_cold, against 0.1 LSB (row top_plate_agreement; 0.077 at tt, 0.054 at ff_hot, `signoff run signoff/arran.toml --only spec`) | Not found. The transistors' top plate sits 0.20 to 0.23 LSB below the model's at every one of the 16 inputs at ss_cold. At the first decision, where the top plate is near VCM, the two agree within 0.07 LSB, and the difference then grows by about 0.02 LSB a bit cycle | Three attempts, none closing it. First, the injection deck drives the top switch from the converter's own sequencer with the drawn sampler, array, bank and core: at VIN = 0.4 V its top plate after the MSB trial equals that of the whole analog top (the same hold entry through `arran_analog`) within 5 uV at ss_cold. Second, the reading instant and kickback: reading 2, 6, 10 or 15 ns before the last strobe changed nothing, and the analog top held at the MSB trial with ten strobes through the drawn strobe gate, with and without the MSB toggled between them, kept its top plate within 4 uV at reltol=1e-4. Third, the simulator's tolerances: the dc deck at ss_cold gave 0.229 with abstol=1e-10, 0.224 with reltol=3e-4, 0.229 with reltol=1e-4 (both with abstol=1e-10) and 0.228 with reltol=3e-4 at 1 pA, so the difference is no integration error of the converter decks' reltol=1e-3. The row stays on signoff/pending |

