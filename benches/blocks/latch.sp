* Arran comparator decision time
.include ../../cells/arran_comparator.spice
.param tclk=62.5n big=0.3 small=0.2m

* supplies and references
vavdd avdd 0 {vdd}
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 10
* estimated VCM bus wire, as in the converter
cvcm vcm 0 20f
vpd pd 0 0
vpdb pd_b 0 {vdd}

* strobe: rises at 20 ns + k*tclk, through the clock gate's estimated 100 ohm
vclk clk_src 0 pulse(0 {vdd} 20n 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_src clk 100

* top plate: 2.2 pF array behind an estimated 200 ohm switch
* each small decision follows a large one of the opposite sign
vtop top_src 0 pwl(0 {vcm+big}
+ 60n {vcm+big} 60.5n {vcm-small}
+ 122.5n {vcm-small} 123n {vcm-big}
+ 185n {vcm-big} 185.5n {vcm+small}
+ 247.5n {vcm+small} 248n {vcm+big})
rtop top_src top 200
ctop top 0 2.2p

xcmp avdd 0 vcm top clk pd pd_b out arran_comparator
cout out 0 10f

.option method=gear reltol=1e-4
.control
set num_threads=1
echo "latch: 0.2 mV decisions after 300 mV of the opposite sign"
tran 0.1n 300n
meas tran vsup avg v(avdd) from=0 to=10n
let vhalf = vsup/2

* clk 50% to out 50%, rising after -0.2 mV and falling after +0.2 mV
meas tran tclk_r when v(clk)=$&vhalf rise=2
meas tran tout_r when v(out)=$&vhalf rise=1 td=70n
meas tran tclk_f when v(clk)=$&vhalf rise=4
meas tran tout_f when v(out)=$&vhalf fall=1 td=200n
let decision_rise_ns = (tout_r - tclk_r)*1e9
let decision_fall_ns = (tout_f - tclk_f)*1e9
let decision_ns = (decision_rise_ns gt decision_fall_ns)*decision_rise_ns + (decision_rise_ns le decision_fall_ns)*decision_fall_ns
echo "decision_rise_ns = $&decision_rise_ns"
echo "decision_fall_ns = $&decision_fall_ns"
echo "decision_ns = $&decision_ns"
.endc
.end
