* Arran output inverter edges

* supplies and references
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvref vref_src 0 {vref}
rvref vref_src vref 10
vlow low 0 {0.1*dvdd}
vhigh high 0 {0.9*dvdd}
vlo lo 0 0

* controller output through 100 ohm with the bridge's 0.4 ns edges, into each inverter
vin a_src 0 pulse(0 {dvdd} 10n 0.4n 0.4n 40n 80n)
rin a_src a 100
xbit a bit9 dvdd 0 arran_outinv
xhold a hold dvdd 0 arran_outinv
xstrobe a strobe_en dvdd 0 arran_outinv

* loads: the switch bank's MSB input, the hold sequencer and the strobe gate
xbank avdd 0 vref plate plate plate plate plate plate plate plate plate plate plate
+ bit9 lo lo lo lo lo lo lo lo lo lo lo arran_switchbank
cplate plate 0 1p
rplate plate 0 1meg
xseq avdd 0 hold lo top_on top_on_b samp samp_b en arran_sequencer
xclk avdd 0 lo strobe_en lo strobe arran_clkgate

* estimated wire from the controller to each block, about 100 um of Metal2
cbit_w bit9 0 20f
chold_w hold 0 20f
cstrobe_w strobe_en 0 20f

.option method=gear reltol=1e-4
.control
set num_threads=1
tran 50p 170n

* 10 to 90% edges of the second cycle at each load
let lo10 = v(low)[0]
let hi90 = v(high)[0]
meas tran rise_bit9 trig v(bit9) val=$&lo10 td=50n rise=1 targ v(bit9) val=$&hi90 td=50n rise=1
meas tran fall_bit9 trig v(bit9) val=$&hi90 td=50n fall=1 targ v(bit9) val=$&lo10 td=50n fall=1
meas tran rise_hold trig v(hold) val=$&lo10 td=50n rise=1 targ v(hold) val=$&hi90 td=50n rise=1
meas tran fall_hold trig v(hold) val=$&hi90 td=50n fall=1 targ v(hold) val=$&lo10 td=50n fall=1
meas tran rise_strobe trig v(strobe_en) val=$&lo10 td=50n rise=1 targ v(strobe_en) val=$&hi90 td=50n rise=1
meas tran fall_strobe trig v(strobe_en) val=$&hi90 td=50n fall=1 targ v(strobe_en) val=$&lo10 td=50n fall=1
let bit9_ns = max(rise_bit9, fall_bit9)*1e9
let hold_ns = max(rise_hold, fall_hold)*1e9
let strobe_en_ns = max(rise_strobe, fall_strobe)*1e9
let edge_ns = max(bit9_ns, max(hold_ns, strobe_en_ns))
echo "bit9_ns = $&bit9_ns"
echo "hold_ns = $&hold_ns"
echo "strobe_en_ns = $&strobe_en_ns"
echo "edge_ns = $&edge_ns"
.endc
.end
