* Arran switch and gating blocks in power-down

* supplies and references
vavdd avdd 0 {vdd}
vvref vref_src 0 {vref}
rvref vref_src vref 10
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 10
vvin vin_src 0 0.4
rvin vin_src vin 1k

* PD asserted, CLK running at 16 MHz through 100 ohm
vpd pd_src 0 {dvdd}
rpd pd_src pd 100
vclk clk_src 0 pulse(0 {dvdd} 0 0.5n 0.5n 30.75n 62.5n)
rclk clk_src clk 100

* controller outputs held in PD: sample state, strobe off, bits at the preset
vhold hold 0 0
vstrobe_en strobe_en 0 0
vbit9 bit9 0 {dvdd}
vbitlow bitlow 0 0

* blocks wired as on the analog top, without the comparator
xpdbuf avdd 0 pd pd_a pd_b arran_pdbuf
xseq avdd 0 hold pd_a top_on top_on_b samp samp_b en arran_sequencer
xclk avdd 0 clk strobe_en pd_a strobe arran_clkgate
xsamp avdd 0 vin vcm top p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pt top_on top_on_b samp samp_b arran_sampler
xdac top p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pt 0 arran_cdac
xbank avdd 0 vref p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pt
+ bit9 bitlow bitlow bitlow bitlow bitlow bitlow bitlow bitlow bitlow en pd_a arran_switchbank

* comparator input and latch clock, estimated
ccmp top 0 50f
clatch strobe 0 50f

* estimated wire loads, as on the analog top
ctop_w top 0 25f
cvin_w vin 0 40f
cvref_w vref 0 40f
cvcm_w vcm 0 20f
cpd_w pd_a 0 30f
cpdb_w pd_b 0 20f
cstrobe_w strobe 0 15f
cen_w en 0 30f

* The plates and top float behind off devices, so at tt the operating point only converges
* with a 10 Tohm shunt on every node. It adds well under 0.1 nA to the sums.
.option method=gear reltol=1e-4 rshunt=1e13
.control
set num_threads=1
tran 1n 2.2u

* mean currents over 1 us after settling
meas tran iavdd avg i(vavdd) from=1.2u to=2.2u
meas tran ivref avg i(vvref) from=1.2u to=2.2u
meas tran ivcm avg i(vvcm) from=1.2u to=2.2u
meas tran strobe_max max v(strobe) from=1.2u to=2.2u
let iavdd_na = -iavdd*1e9
let ivref_na = -ivref*1e9
let ivcm_na = -ivcm*1e9
let itotal_na = abs(iavdd_na) + abs(ivref_na) + abs(ivcm_na)
let strobe_max_mv = strobe_max*1e3
echo "iavdd_na = $&iavdd_na"
echo "ivref_na = $&ivref_na"
echo "ivcm_na = $&ivcm_na"
echo "itotal_na = $&itotal_na"
echo "strobe_max_mv = $&strobe_max_mv"
.endc
.end
