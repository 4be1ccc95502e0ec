* Arran comparator offset
.include ../cells/arran_comparator.spice
.param tclk=62.5n span=30m ncyc=150 tstart=0.5u
.param tramp={ncyc*tclk}

* supplies and references
vavdd avdd 0 {vdd}
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 10
* estimated VCM bus wire, as in the converter
cvcm vcm 0 20f
* the VCM decoupling of arran_analog
xcvcm vcm 0 cap_cmim w=36.5u l=36.5u
vpd pd 0 0
vpdb pd_b 0 {vdd}

* strobe through the clock gate's estimated 100 ohm
vclk clk_src 0 pulse(0 {vdd} 20n 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_src clk 100

* top plate ramps up through the trip point, then back down
vtop top_src 0 pwl(0 {vcm-span} {tstart} {vcm-span} {tstart+tramp} {vcm+span}
+ {tstart+2*tramp} {vcm-span})
rtop top_src top 200
ctop top 0 2.2p

xcmp avdd 0 vcm top clk pd pd_b out arran_comparator
cout out 0 10f

* The shunt, the looser current and voltage tolerances (100 pA, 10 uV, far below the 0.4 mV
* step) and the 0.1 ns step cap keep the time step from stalling at ss_cold in some samples.
.option method=gear reltol=1e-4 rshunt=1e12 abstol=1e-10 vntol=1e-5
.control
set num_threads=1
echo "offset: top plate ramps 60 mV up and down at 0.4 mV a strobe"
tran 0.5n 19.5u 0 0.1n
meas tran vsup avg v(avdd) from=0 to=10n
let vhalf = vsup/2

* trip points: out falls on the way up and rises on the way down
meas tran t_up when v(out)=$&vhalf fall=1 td=0.5u
meas tran t_down when v(out)=$&vhalf rise=1 td=10u
let dvec = v(top) - v(vcm)
let t_up_s = t_up - 1n
let t_down_s = t_down - 1n
meas tran dv_up find dvec at=$&t_up_s
meas tran dv_down find dvec at=$&t_down_s

let offset_mv = (dv_up + dv_down)/2*1e3
let hysteresis_mv = (dv_up - dv_down)*1e3
echo "hysteresis_mv = $&hysteresis_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
