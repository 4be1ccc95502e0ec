* Arran comparator core in power-down
.include ../../cells/arran_comparator.spice

* each block on its own ammeter
* AVDD ramps up in 1 us, as at power-up
* An operating point at full supply can balance the output latch exactly at mid-rail, a state
* that noise ends at once in silicon but that a noiseless transient keeps for ever.
vavdd avdd 0 pwl(0 0 1u {vdd})
vib avdd avdd_bias 0
vip avdd avdd_pre 0
vil avdd avdd_lat 0
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 10

* power-down asserted, strobe held low
vpd pd_src 0 pwl(0 0 1u {vdd})
rpd pd_src pd 100
vpdb pd_b_src 0 0
rpdb pd_b_src pd_b 100
vclk clk_src 0 0
rclk clk_src clk 100

* top plate left at VCM
vtop top 0 {vcm}

xbias avdd_bias 0 pd pd_b nbias arran_bias
xpre avdd_pre 0 vcm top outp outn nbias arran_preamp
xlat avdd_lat 0 outp outn clk out arran_latch

.option method=gear reltol=1e-4
.control
set num_threads=1
echo "pd: core leakage from AVDD, 2 us after the supply ramp, in power-down"
tran 1n 4u
meas tran ibias avg i(vib) from=3u to=4u
meas tran ipre avg i(vip) from=3u to=4u
meas tran ilat avg i(vil) from=3u to=4u
let ipd_bias_na = ibias*1e9
let ipd_preamp_na = ipre*1e9
let ipd_latch_na = ilat*1e9
let ipd_core_na = (ibias + ipre + ilat)*1e9
echo "ipd_bias_na = $&ipd_bias_na"
echo "ipd_preamp_na = $&ipd_preamp_na"
echo "ipd_latch_na = $&ipd_latch_na"
echo "ipd_core_na = $&ipd_core_na"

* node voltages for the leakage table
meas tran v_pg find v(xbias.pg) at=4u
meas tran v_nbias find v(nbias) at=4u
meas tran v_rs find v(xbias.rs) at=4u
meas tran v_n2 find v(xbias.n2) at=4u
meas tran v_vs find v(xbias.vs) at=4u
meas tran v_tail find v(xpre.tail) at=4u
meas tran v_tm find v(xpre.tm) at=4u
meas tran v_outp find v(outp) at=4u
meas tran v_tl find v(xlat.tl) at=4u
meas tran v_ltm find v(xlat.tm) at=4u
meas tran v_q find v(xlat.q) at=4u
meas tran v_out find v(out) at=4u
.endc
.end
