# Arran datasheet

Arran is a 10-bit, 1 MS/s successive-approximation ADC hard macro on IHP SG13G2. You use it to
sample on-die supply and sensor voltages between telemetry bursts, so it is built to sleep. When
you release PD it returns its first valid code within 1.17 us (limit 1.5 us), and while PD is
asserted it draws 0.175 uA from AVDD, VREF and VCM together at ff, 100 C and 1.32 V. PD also stops
the controller's clock inside the macro, so you may leave CLK running. The controller then draws
0.40 uA from DVDD at tt and 3.32 uA at ff, 100 C and 1.32 V, where its cells' leakage sets the
figure.

The converter is single-ended. A binary cap_cmim array of 1024 unit capacitors (bit k has 2^k
units, plus one terminating unit) samples VIN on its bottom plates while its top plate is held at
VCM. The bit switches then throw each bottom plate to ground or VREF, and the comparator tests the
top plate against VCM, MSB first. Full scale is VREF (0.8 V), so 1 LSB is 781 uV. Arran has no
trim, so its offset and gain error are reported, not bounded.

Every figure below names the run that made it. Most come from the clean-clone CI run (commit 8ace2f1, the same figures as that of 9a2b217), which runs
`signoff run signoff/arran.toml` at the three corners of the specification:

| Corner | Transistors | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.2 V | 27 C | typical |
| ss_cold | slow | 1.08 V | 0 C | worst case (wcs) |
| ff_hot | fast | 1.32 V | 100 C | best case (bcs) |

Every analog leaf is drawn, and every whole-converter bench simulates each leaf from its
extracted layout (capacitance only), with estimated wire loads only on the nets that run between
the leaves until the macro is assembled. The controller's RTL runs in d_cosim. The controller's own power comes
from its routed netlist, at gate level for converting and on the kit's cell transistors asleep.

## Pins

| Pin | Direction | Function |
|---|---|---|
| AVDD, AVSS | supply | Analog supply, 1.08 to 1.32 V. It also powers the switch drivers, which stay on in power-down. |
| DVDD, DVSS | supply | Controller supply. Tie it to the same supply as AVDD, on its own pins. |
| VREF | analog in | Reference, 0.8 V. It sets full scale. |
| VCM | analog in | Comparator reference and top-plate level, 0.65 V. |
| VIN | analog in | Input, 0 to VREF. |
| CLK | digital in | Conversion clock, 16 cycles a conversion (16 MHz for 1 MS/s). |
| RST_N | digital in | Active-low reset. It acts at once and is released through a two-flop synchroniser. |
| PD | digital in | Power-down, active high. It gates the analog and stops the controller's clock at once, and reaches the controller's logic through a two-flop synchroniser. |
| DOUT[9:0] | digital out | Output code, straight binary (0 near ground, 1023 near VREF). |
| DRDY | digital out | One-cycle pulse that marks a new code on DOUT. |

CLK, RST_N, PD, DOUT and DRDY use DVDD levels.

## Operating conditions

| Parameter | Min | Typical | Max | Unit |
|---|---|---|---|---|
| AVDD = DVDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | 0 | 27 | 100 | C |
| VREF, from your own source | | 0.8 | | V |
| VCM, from your own source | | 0.65 | | V |
| VIN | 0 | | VREF | V |
| CLK frequency for 1 MS/s | | 16 | | MHz |
| CLK frequency for 2 MS/s (stretch row) | | 32 | | MHz |
| CLK duty cycle | | 50 | | % |

AVDD and DVDD must be the same supply. The controller's outputs drive the switch logic on AVDD
with no level shifter between them, so a DVDD below AVDD would leave PMOS devices there partly
on. VREF and VCM are taken from outside at the values above, and no other value was simulated.

## Conversion

The controller updates on the falling edge of CLK. A conversion takes 16 CLK cycles, and the
converter runs free while PD is low, so you get a new code every 16 cycles.

| Cycles | Phase | What happens |
|---|---|---|
| 0 to 4 | Sample | The top plate is held at VCM and every bottom plate tracks VIN. DRDY is high during cycle 0. |
| 5 | Hold | The top switch opens, then the VIN gates, and only then do the bit switches close. The MSB plate goes to VREF and every other plate to ground. |
| 6 to 15 | Bit decisions | The strobe fires the latch on the rising CLK edge. At the next falling edge the controller keeps or drops the bit under test and sets the next one. |
| end of 15 | Output | DOUT takes the new code and DRDY rises, both on the same falling edge. |

| Figure | Cycles | At 16 MHz |
|---|---|---|
| Conversion | 16 | 1 us |
| Sampling (tracking) time | 5 | 312.5 ns |
| DRDY pulse | 1 | 62.5 ns |
| DOUT valid after DRDY rises | 16 | 1 us |

Capture DOUT on the rising CLK edge while DRDY is high, half a cycle after both change. DOUT
holds its code until the next DRDY, also through power-down, and changes only with DRDY. RST_N
clears DOUT to 0 and DRDY low. A code appears 11 cycles (687.5 ns at 16 MHz) after the end of the sample that it converts.

## Wake-up

PD is a level. Raising it powers down the bias, preamplifier, latch and strobe at once and holds
every switch off. Any conversion in flight is abandoned with no DRDY, even for a PD pulse shorter
than a cycle, while a DRDY pulse that has already begun runs its whole cycle. The controller's
clock stops at its clock gate once DRDY is low, and CLK then reaches only the clock inverter and
the gate's CLK pin. Lowering PD starts
the bias at once, while the controller synchronises PD on two falling CLK edges and then takes a
longer first sample of 6 cycles, so the bias has settled before the first strobe. No wait counter
stands between PD release and the first conversion.

| Step | Cycles | At 16 MHz |
|---|---|---|
| PD release to the next falling CLK edge, the first that the clock gate passes | 0 to 1 | 0 to 62.5 ns |
| Synchroniser | 1 | 62.5 ns |
| First sample | 6 | 375 ns |
| Hold and ten bit decisions | 11 | 687.5 ns |
| PD release to the first DRDY | 18 to 19 | 1.125 to 1.19 us |

The wake bench releases PD five times after 1 us asleep, in both CLK phases, at mid-scale, at 25%
and 75% of VREF and 16 LSB either side of mid-scale, each input a quarter LSB off its code centre,
and takes the time to the end of the first conversion that is within 1 LSB of a reference code
converted 2 us or more after release. A sixth release, in a bench of its own (wake_sleep), follows
a power-down that starts at time zero, so it starts from the leakage equilibrium of the floating
plates that a long sleep leaves (at ff_hot the top plate at 1.04 V and the plates at 0.03 to
0.17 V). The worst of the five gives 1.17 us at tt, ss_cold and ff_hot, and the release from the
long sleep 1.14 us (CI run, wake and wake_sleep benches). That is the first conversion's DRDY, so
the first code after every release was within 1 LSB of its reference. The bias node is within 2%
of its final value 62.5, 97.5 and 47.5 ns after the worst of the five releases at tt, ss_cold and
ff_hot, and 72.5, 172.5 and 47.5 ns after the release from the long sleep, in the same runs.

![Wake-up at tt](wake_up.png)

The plot shows the release from a long sleep, `signoff sim signoff/arran.toml wake_sleep --corner tt`
on the drawn and extracted leaves. PD falls a quarter cycle before a falling CLK edge, and DRDY
rises 1.14 us later with code 513 for an input of 512.75 LSB, the same code as the reference.
`make plots` runs that command and draws the plot with `doc/plots.py`.

Releasing RST_N with PD low starts the same sequence, with the same 6-cycle first sample.

## Specification figures

Each row of the specification is listed with its limit and its value at each corner. Unless the
Run column says otherwise, the values are from the clean-clone CI run of
`signoff run signoff/arran.toml`, bench named, at the corner of the column. An empty cell is a
corner that the row does not judge.

| Figure | Limit | tt | ss_cold | ff_hot | Source | Run |
|---|---|---|---|---|---|---|
| Code error after an endpoint fit, 16 DC inputs from 2% to 98% of full scale, each a quarter LSB off its code centre, 1 MS/s (an ideal converter reads 0.4667) | 1 LSB max | 0.7333 | 0.4667 | 0.4667 | drawn and extracted leaves | dc |
| Wake-up, PD release to the first code within 1 LSB of the reference, worst of five releases after 1 us asleep | 1.5 us max | 1.17 | 1.17 | 1.17 | drawn and extracted leaves | wake |
| Wake-up from the state that a long sleep leaves (a row of the project's own) | 1.5 us max | 1.14 | 1.14 | 1.14 | drawn and extracted leaves | wake_sleep |
| Bias start-up to 2%, worse of PD release and a 1 us supply ramp, ns | 500 ns max | 71 | 216 | 42 | extracted core | bias |
| Power-down current, AVDD + VREF + VCM, uA | 0.5 uA max | | | 0.175 | drawn and extracted leaves | pd |
| Active AVDD current at 1 MS/s, uA | 300 uA max | 64.5 | | | drawn and extracted leaves | dc |
| Comparator offset, \|mean\| + 3 sigma of 30 fixed-seed samples, mV | 12 mV max | 8.47 | 9.89 | 7.99 | extracted core, mismatch | offset |
| SNDR at -1 dBFS near 48 kHz, dB | 54 dB min | 57.6 | 57.6 | 56.9 | model, its parameters from the drawn and extracted leaves | model |
| Model against transistors on the DC set, LSB, from the same run as the code error | 1 LSB max | 1 | 1 | 0 | model against the drawn and extracted leaves | dc |
| Top plate's error at the last decision, transistors against the model (a row of the project's own), LSB | 0.1 LSB max | 0.0738 | 0.2288 | 0.0728 | model against the drawn and extracted leaves | dc (open at ss_cold) |
| Failed checks of the controller bench against the model (68,842 checks, 305 conversions) | 0 | 0 | | | RTL against the model | logic |
| Unknown controller outputs after reset | 0 | 0 | | | RTL in Icarus | reset |
| Controller route violations | 0 | 0 | | | controller through the kit's OpenROAD flow | flow |
| Controller setup slack, worst of the slow and fast corners, 5% derate, ns | 0 ns min | 1.190 | | | controller through the kit's OpenROAD flow | flow |
| Controller hold slack, worst of the slow and fast corners, 5% derate, ns | 0 ns min | 0.058 | | | controller through the kit's OpenROAD flow | flow |
| Code error at 2 MS/s (stretch row), LSB | 1 LSB max | 0.6667 | 0.7333 | 0.4667 | drawn and extracted leaves | dc2 |
| Comparator input noise, an estimate from .noise (stretch row), mV rms | 0.3 mV rms max | 0.180 | 0.177 | 0.220 | schematic core | noise |
| Preamplifier output common mode at ff, 100 C, 1.08 V (a row of the project's own), V | 0.6 V min | | | 0.625 | schematic core | noise, at vdd = 1.08 V |
| Controller codes differing between gate level and RTL, 16 conversions (a row of the project's own) | 0 | 0 | | | routed controller in Icarus | flow |
| Controller DVDD power converting at 1 MS/s, typical Liberty estimate (a row of the project's own), uW | 40 uW max | 25.82 | | | routed controller, gate-level workload | flow |
| Controller DVDD asleep, CLK running at 16 MHz, code 0 (a row of the project's own), uA | 10 uA max | 0.403 | 0.248 | 3.317 | routed controller on the kit's cell transistors | asleep |
| Share of that current drawn by the running CLK (a row of the project's own), uA | 1 uA max | 0.368 | 0.243 | 0.616 | routed controller on the kit's cell transistors | asleep |

The logic, reset and flow benches have no SPICE corner and run once. Their value stands in the
tt column. The model's codes agree with the transistors' within 1 LSB at every corner, at that
limit at tt and ss_cold. At ss_cold the transistors' top plate sits 0.20 to 0.23 LSB below the
model's at the last decision of every conversion, so the top-plate row is open there.

ngspice has no periodic noise analysis and its devices are silent in transient, so the
noise figure is an estimate from .noise on the core's schematics and says so.

Other figures from the same CI run, which no row bounds:

| Figure | tt | ss_cold | ff_hot | Source | Run |
|---|---|---|---|---|---|
| Core current (bias and preamplifier, strobe low), uA | 60.3 | 40.9 | 93.2 | extracted core | bias |
| Preamplifier gain | 6.28 | 5.77 | 6.03 | schematic core | noise |
| Noise of the preamplifier and of the latch, mV rms (schematic estimate) | 0.170, 0.061 | 0.169, 0.055 | 0.196, 0.099 | schematic core | noise |
| Latch decision time at 0.2 mV past the trip point, ns (budget 10 ns) | 2.48 | 5.19 | 1.68 | extracted core | `signoff run signoff/comparator.toml`, decision |
| Largest bit weight error of the array after a gain fit, LSB (budget 0.1) | 0.044 | 0.041 | 0.048 | extracted array | `signoff run signoff/drawn.toml`, cdac |
| MSB plate within 1/4 LSB, ns (budget 15.6 ns) | 6.98 | 10.12 | 4.82 | extracted bank and array | `signoff run signoff/drawn.toml`, switchbank |

## Transfer, offset and gain

Code k is centred on an input of (k + 0.5) LSB, so the ideal first transition lies at 1 LSB
(0.78 mV) and the last at 1023 LSB (799.2 mV). The offset and gain error below are those of the
endpoint line through the 16 DC inputs.

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| Offset (untrimmed), LSB | -0.2606 | 0.7606 | -0.2606 | CI run, dc |
| Gain error (untrimmed), % | 0.0509 | -0.0509 | 0.0509 | CI run, dc |
| Code at VIN = VREF + 50 mV (850 mV) | 1023 | 1023 | 1023 | `signoff sim signoff/arran.toml overrange --corner CORNER`, on the schematic leaves before the clock gate |
| Code at VIN = -50 mV | 0 | 0 | 0 | the same |
| Code at the lowest DC input (16.211 mV, a quarter LSB above the centre of code 20) | 20 | 21 | 20 | CI run, dc |
| Code at the highest DC input (783.789 mV, a quarter LSB below the centre of code 1003) | 1003 | 1003 | 1003 | CI run, dc |

The DC codes at ff_hot equal an ideal converter's at every input, so the offset and gain error
there are the ideal's on this set. At tt the inputs a quarter LSB above their code centre from
544.75 LSB up convert one code higher (545, 676, 807 and 938), and at ss_cold every such input
does, which moves the endpoint offset to +0.76 LSB (CI run, dc). The overrange run was repeated
at tt on the clock-gated controller (`signoff sim signoff/arran.toml overrange --corner tt`) and
again gave 1023 and 0; it was not run on the drawn leaves.

The nominal figures above carry no mismatch. With mismatch the offset follows the comparator's
own random offset, about 3 LSB sigma, as shown by the DC set over 8 fixed-seed samples on the
drawn converter (`make dc-mismatch`, recorded in Mismatch runs, section DC set over mismatch):

| Corner | Offset, LSB | Gain error, % | Code error, LSB |
|---|---|---|---|
| tt (6 of 8 samples ran) | -4.26 to +4.74 | 0.051 | 0.467 to 0.933 |
| ss_cold | -4.26 to +4.74 | -0.051 to +0.051 | 0.467 to 0.933 |

Every sample that ran meets the code error's limit of 1 LSB, the worst at 0.933 LSB. Two samples
at tt stopped in the model's block deck, which found no operating point in those draws, and gave no
code error. The comparator's offset over 200 fixed-seed samples
at tt is 7.77 mV as |mean| + 3 sigma, with a sigma of 2.57 mV (`make offset-200`, extracted core, made with the offset deck's earlier 16 MHz strobe).
If your system needs a smaller offset, you must calibrate it outside the macro.

## Spectrum and linearity (model)

Records too long for a transistor run come from the behavioural model, `model/arran.py`. It takes
its parameters from block simulations at the same corner: the comparator's offset from the
extracted core, its noise from the .noise estimate on the core's schematics, the unit capacitor,
top-plate capacitance and sampler resistance from block decks on the drawn and extracted array,
sampler and core, and the top-switch injection from a deck in which the converter's own drawn
sequencer drives the drawn sampler, array, switch bank and core. Each plate's capacitance to the
top plate is its units plus its extracted coupling to the top plate, read from the extracted
array by net. Every unit capacitor carries one fixed-seed draw of the kit's cap_cmim mismatch,
and each conversion adds kT/C and comparator noise.

![Model spectrum at tt](model_spectrum.png)

![Model DNL and INL at tt](model_linearity.png)

Both plots are from `signoff sim signoff/arran.toml model --corner tt`, drawn by `make plots`. The
spectrum is a coherent record of 4096 codes at 1 MS/s, with a -1 dBFS sine at 48.096 kHz and no
window. In that run the model gave an SNDR of 57.6 dB and an SFDR of 70.1 dBc, a DNL of -0.703 to
+0.037 LSB and an INL of -0.482 to +0.450 LSB over codes 1 to 1022 (endpoint fit). The SNDR row
above takes its values from the CI run at every corner.

The model's parameters and figures at each corner, from the same CI run (model bench):

| Parameter or figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Unit capacitor (1.14 x 1.15 um), fF | 2.150 | 2.346 | 1.954 |
| Array to the top plate, pF, with the straps' coupling to each unit's own plate | 2.418 | 2.619 | 2.217 |
| Top-plate parasitic beside the array, fF, and attenuation | 253, 0.905 | 241, 0.916 | 260, 0.895 |
| Comparator offset (no mismatch), mV | 0.012 | -0.047 | 0.016 |
| Comparator noise (schematic estimate), mV rms | 0.180 | 0.177 | 0.220 |
| Top-switch injection, fC | -0.363 | -0.615 | -0.178 |
| kT/C referred to the input, uV rms | 43.5 | 39.7 | 50.9 |
| Largest sampling time constant, ns | 3.33 | 5.30 | 3.00 |
| SNDR, dB | 57.6 | 57.6 | 56.9 |
| ENOB from (SNDR - 1.76)/6.02 at -1 dBFS, bits | 9.27 | 9.28 | 9.17 |
| SFDR, dBc | 70.1 | 70.3 | 70.3 |
| Largest DNL and INL, LSB | 0.70, 0.48 | 0.70, 0.48 | 0.71, 0.49 |

The DNL and INL are the same at every corner because the mismatch draw is relative and its seed
fixed, and the model's static transfer has no other error of that size.

## Supply currents

| Supply | State | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| AVDD | converting at 1 MS/s, uA | 64.49 | 44.69 | 98.12 | CI run, dc |
| VREF | converting at 1 MS/s, uA | 1.950 | 2.061 | 1.846 | CI run, dc |
| VCM | converting at 1 MS/s, uA | -0.119 | -0.131 | -0.106 | CI run, dc |
| DVDD, output inverters | converting at 1 MS/s, uA | 0.219 | 0.189 | 0.363 | CI run, dc |
| DVDD, controller | converting at 1 MS/s, uA | 21.5 | 18.9 | 24.6 | CI run, flow (typical, slow and fast Liberty views) |
| AVDD | power-down, nA | | | 175.1 | CI run, pd |
| VREF | power-down, nA | | | -0.035 | CI run, pd |
| VCM | power-down, nA | | | 0.003 | CI run, pd |
| AVDD + VREF + VCM | power-down, uA | | 0.0038 | 0.175 | CI run, pd at ff_hot; ss_cold from `make crossings` |
| DVDD, output inverters | power-down, uA | | | 0.086 | CI run, pd |
| DVDD, controller | power-down, CLK running, code 0, uA | 0.403 | 0.248 | 3.317 | CI run, asleep |
| DVDD, controller | power-down, CLK running, code 1023, uA | 0.413 | 0.254 | 3.535 | `signoff sim signoff/arran.toml asleep --corner CORNER --at code=1023`, on the previous tree; the controller is unchanged |
| All supplies | power-down, CLK running, uA | | | 3.578 | signoff's figure macro_asleep_ua |

A negative current flows out of the pin. The power-down figures are means over 1 us with CLK
running and VIN at mid-scale, after the converter has converted once, and, for the controller,
over four CLK cycles with PD held after reset. The controller's current converting is OpenROAD's
Liberty estimate on the routed netlist with the flow's parasitics, from a gate-level workload of
8 conversions at 16 MHz: 25.82 uW with the typical view (1.2 V, 25 C), 20.45 uW with the slow view
(1.08 V, 125 C) and 32.51 uW with the fast view (1.32 V, -40 C), each divided by its view's
supply. The slow and fast views stand in for ss_cold and ff_hot and are not those corners. The
fast view leaks as at -40 C, so at ff_hot add up to the 2.70 uA that the controller's cells leak
with the clock stopped. At 2 MS/s the typical estimate is 51.60 uW.

You may leave CLK running in power-down. The clock gate stops it at the controller's input, and
what CLK still drives there (the clock inverter and the gate's CLK pin) draws 0.37 uA at tt and
0.62 uA at ff_hot. The rest of the controller's current in power-down is leakage of its 180
cells, which depends on the code held (code 1023 adds 0.22 uA at ff_hot). The whole macro in
power-down therefore draws 3.58 uA at ff_hot, above the 0.5 uA that the specification sets for
AVDD, VREF and VCM, because DVDD stays live. A switched controller supply is not part of this
release.

The Walden figure of merit, P / (2^ENOB x 1 MS/s), over all supplies (AVDD, VREF, VCM and DVDD with
the controller), with the model's ENOB at -1 dBFS, is 170 fJ/step at tt (105.0 uW), 114 fJ/step at
ss_cold (70.5 uW) and 286 fJ/step at ff_hot (163.9 uW, or 292 fJ/step with the controller's
leakage at 100 C). The controller is 20% to 29% of that power.

At ff, 100 C and 1.08 V, a crossing inside the operating conditions that the three corners miss,
the converter's pd bench reads 0.162 uA on the drawn converter (`make crossings`, recorded in
Corner crossings). Note that the comparator's output latch has no power-down device that forces it
to a rail. A simulation that starts the core in power-down from an operating point can hold that
latch balanced at mid-rail, where it drew 46.2 uA at the same crossing, so start such a
simulation from a supply ramp, or convert once before power-down, as the project's benches do.
In the long-sleep wake bench, which starts in power-down from its operating point, the latch tips
to a rail within 150 ns at every corner.

## Area

Every analog leaf is drawn (`make layout`), and `signoff run signoff/comparator.toml` and
`signoff run signoff/drawn.toml` sign each off with zero DRC errors and an LVS match.

| Part | Area, um^2 | Basis |
|---|---|---|
| CDAC, 1024 units of 1.14 x 1.15 um and 132 dummies, 100.88 x 118.59 um | 11,963 | drawn |
| Comparator core (bias, preamplifier, latch), 66.50 x 73.91 um | 4,915 | drawn |
| Switch bank, 86.52 x 35.55 um | 3,076 | drawn |
| Hold sequencer, 19.80 x 35.45 um | 702 | drawn |
| Sampler with the injection trim unit, 52.69 x 11.23 um | 592 | drawn |
| Strobe gate, PD buffer, 12 output inverters | 168, 68, 370 | drawn |
| VCM decoupling, about 2 pF | about 1,420, an estimate | one 36.5 x 36.5 um cap_cmim, not drawn |
| Controller | 3,467 of cells, 180 cells without fill | the controller's OpenROAD flow (CI run, flow) |
| Macro | about 26,700, an estimate | the drawn leaves (21,854), the VCM capacitor and the controller's cells, before top-level wiring |

The macro is not assembled yet, so its figure leaves out the wiring between the leaves and the
controller's placement density. The array's trunks leave its south edge 1 um apart, while the
switch bank's plate outputs are 6.78 um apart, so the assembly fans them out.

![The drawn comparator core](comparator_layout.png)

![The drawn capacitor array](cdac_layout.png)

The pictures are made by `make layout-png` from the layouts that `layout/comparator.py` and
`layout/cdac.py` draw with the kit's PCells.

## Connecting Arran

The figures in this datasheet hold for the sources that the testbenches use. A source with a
higher impedance or slower edges has not been simulated.

| Pin | Source in the testbenches | What you must provide |
|---|---|---|
| VREF | 0.8 V through 10 ohm | A reference of 1 kohm or less at the pin. Each conversion at 1 MS/s draws about 1.95 pC (tt) to 2.06 pC (ss_cold) from VREF on the drawn array, most of it in the first bit cycles, and the macro has no VREF decoupling of its own beyond its bus wiring. See VREF source below. |
| VCM | 0.65 V through 10 ohm | A low-impedance 0.65 V. The macro carries about 2 pF of cap_cmim on VCM at the comparator's reference input, which keeps the latch's kickback off it. VCM draws almost no DC current. |
| VIN | your signal through 1 kohm | A source of 1 kohm or less. The array presents about 2.2 pF during sampling, and each conversion takes its charge from VIN at the start of the sample. |
| CLK | DVDD levels through 100 ohm, 0.5 ns edges, 50% duty | A clean clock at 16 times the sample rate. The strobe fires on the rising edge and the array settles while CLK is low, so keep the duty cycle near 50%. Only 16 MHz and 32 MHz were simulated. |
| PD | DVDD levels through 100 ohm, 0.5 ns edges | A level, asynchronous to CLK. Hold it high to power down. It needs no setup time to CLK, since the analog responds at once and the controller synchronises it. |
| RST_N | DVDD levels through 100 ohm, 0.5 ns edges | Assert it low at power-up. It clears the controller without a clock edge, and its release is synchronised once CLK runs with PD low. |

### VREF source

`make vref-sweep` runs the DC set on the drawn converter with VREF fed from 0.8 V through a
series resistance and no decoupling beyond the macro's own bus, at tt and ss_cold. The code error
after an endpoint fit stays within 1 LSB up to 3 kohm at both corners and fails at 5 kohm at
ss_cold and at 10 kohm at tt. This fits the MSB plate's settling through the source: with about
1.2 pF on that plate, a step of VREF/2 needs 7.6 time constants to come within a quarter LSB,
27 ns at 3 kohm and 46 ns at 5 kohm, against the 31 ns of a half cycle (an estimate, not a
simulated figure).

| VREF source, ohm | Code error at tt, LSB | Code error at ss_cold, LSB |
|---|---|---|
| 10 (the testbenches) | 0.733 | 0.467 |
| 300 | 0.733 | 0.933 (from power-up) |
| 1,000 | 0.733 | 0.467 |
| 3,000 | 0.467 | 0.467 |
| 5,000 | 0.667 | 38.6 |
| 10,000 | 39.2 | 103.4 |

The 10 ohm row is the CI run's dc bench. At 300 ohm and ss_cold the converter's operating point
failed, so that point was run from power-up (`benches/vref_sweep.py --power-up`); every other
point started from its operating point. The VREF current is 1.94 uA at tt and 2.05 uA at ss_cold
in every run up to 5 kohm, so a conversion draws about 1.94 pC at tt and 2.05 pC at ss_cold
(1.44 and 1.54 pC on the schematic array before it was drawn, whose plates' coupling the
drawing adds). Drive VREF from a source of 1 kohm or less, a third of the largest that held.
A decoupling capacitor on VREF was not simulated.

DOUT and DRDY are driven by the controller's standard cells. The flow constrains every output to
settle within 3 ns of the falling CLK edge into 10 fF, met with 1.19 ns to spare at the slow
corner (CI run, flow). A longer wire to your logic must be timed at the macro's edge.

## Limitations and open items

These items are open on the project's list of pending items, `signoff/pending`:

| Item | State |
|---|---|
| Top-plate agreement at ss_cold | The transistors' top plate at the last decision of each DC conversion sits 0.20 to 0.23 LSB below the model's at ss_cold, against 0.1 LSB (tt and ff_hot meet it). The code agreement and the code error still hold there. The cause is not found. |
| Array plate load | Each plate's load to everything but the top plate is within 1.5 fF a unit for the array as a whole (0.655 fF) and for p9 to p6, but not for p5 to the terminating plate, whose trunks run from the array's centre to its edge. The MSB still settles well inside its half cycle at 32 MHz. |
| Simulator time-step aborts | Two converter transients once stopped with "Timestep too small" while the latch regenerated. No abort was seen with the settings now in use, but an input that nobody chose could still stop a run. This is a limit of the simulation, not a figure of the macro. |
| Whole-converter run time | The whole-converter benches take 418 to 576 s a run in CI, over the project's budget of 420 s, and CI as a whole took 24 min 53 s and 125 CPU-minutes (commit 8ace2f1; 25 min 45 s and 129 CPU-minutes for d37c766, the same benches), about its aim of 25 minutes, over its aim of 120 CPU-minutes and within the 150 CPU-minute limit. It does not affect any figure. |

The whole macro in power-down draws 3.58 uA at ff_hot because the controller's DVDD stays live
(see Supply currents). No row bounds that figure until the controller's supply is switched.
