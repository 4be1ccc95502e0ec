* Arran comparator decision time
.param tclk=62.5n tfirst=40n tpair={2*tclk}
.param big=0.3 small=0.2m step0=2m
.param tfall_search={tfirst+tclk} trise_search={tfirst+19*tclk}
.param tb_rise={tfirst+18*tclk-31n} tb_trise={tfirst+36*tclk-31n} tb_tfall={tfirst+38*tclk-31n}
.csparam trise_test={tfirst+37*tclk}
.csparam tfall_test={tfirst+39*tclk}
.csparam tstop={tfirst+39*tclk+25n}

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
vclk clk_src 0 pulse(0 {vdd} {tfirst} 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_src clk 100

* top plate through the array's source impedance
rtop top_src top 200
ctop top 0 2.2p

xcmp avdd 0 vcm top clk pd pd_b out arran_comparator
cout out 0 10f

* Every strobe pair is a forcing strobe 300 mV on one side and a test strobe. Two
* bisections find the trip point after each forcing sign, because the layout's own
* offset is of the order of the overdrive. The last two pairs test 0.2 mV past each
* trip point, a rising and a falling decision.
vforce force_on 0 pulse(0 1 {tfirst-30n} 1n 1n 61n {tpair})
vfall_search fall_search 0 pwl(0 1 {tb_rise} 1 {tb_rise+1n} 0)
vrise_search rise_search 0 pwl(0 0 {tb_rise} 0 {tb_rise+1n} 1 {tb_trise} 1 {tb_trise+1n} 0)
vrise_test rise_test 0 pwl(0 0 {tb_trise} 0 {tb_trise+1n} 1 {tb_tfall} 1 {tb_tfall+1n} 0)
vfall_test fall_test 0 pwl(0 0 {tb_tfall} 0 {tb_tfall+1n} 1)
btop top_src 0 v = {vcm}
+ + v(force_on)*{big}*(v(rise_search) + v(rise_test) - v(fall_search) - v(fall_test))
+ + (1-v(force_on))*(v(fall_search)*v(level_fall) + v(rise_search)*v(level_rise)
+ + v(rise_test)*(v(level_rise) - {small}) + v(fall_test)*(v(level_fall) + {small}))

* Step each level toward its trip point after every test strobe of its search, while
* the forcing level is on, and halve the step at every pair: 9 steps over +-4 mV.
* The last step of a search falls in the next pair's forcing phase, so the step gates end
* 20 ns after the input's phase boundaries.
vwindow window 0 pulse(0 1 {tfall_search+38n} 1n 1n 9n {tpair})
vfall_steps fall_steps 0 pwl(0 1 {tb_rise+20n} 1 {tb_rise+21n} 0)
vrise_steps rise_steps 0 pwl(0 0 {tb_rise+20n} 0 {tb_rise+21n} 1 {tb_trise+20n} 1 {tb_trise+21n} 0)
bdecide decide 0 v = tanh((v(out) - {vdd/2})/20m)
bstep_fall 0 level_fall i = 1p/10n*v(window)*v(fall_steps)*v(decide)
+ *{step0}*pow(0.5, floor((time - {tfall_search})/{tpair}))
bstep_rise 0 level_rise i = 1p/10n*v(window)*v(rise_steps)*v(decide)
+ *{step0}*pow(0.5, floor((time - {trise_search})/{tpair}))
cfall level_fall 0 1p
crise level_rise 0 1p

* the offset bench's options, which keep the step from stalling at ss_cold
.option method=gear reltol=1e-4 rshunt=1e12 abstol=1e-10 vntol=1e-5
.control
set num_threads=1
echo "decision: trip points after 300 mV of each sign, then 0.2 mV past each"
save avdd top clk out level_fall level_rise
tran 0.1n $&tstop 0 0.1n
meas tran vsup avg v(avdd) from=0 to=10n
let vhalf = vsup/2

* trip points, which must lie inside the searched range
meas tran trip_fall find v(level_fall) at=$&trise_test
meas tran trip_rise find v(level_rise) at=$&trise_test
if abs(trip_fall) gt 3.9m
  echo "error: the trip point after a negative input lies outside +-4 mV"
  quit 1
end
if abs(trip_rise) gt 3.9m
  echo "error: the trip point after a positive input lies outside +-4 mV"
  quit 1
end

* clk 50% to out 50%; a wrong decision leaves the measure without a crossing
let trise_from = trise_test - 5n
let tfall_from = tfall_test - 5n
meas tran tclk_r when v(clk)=$&vhalf cross=1 td=$&trise_from
meas tran tout_r when v(out)=$&vhalf rise=1 td=$&trise_from
meas tran tclk_f when v(clk)=$&vhalf cross=1 td=$&tfall_from
meas tran tout_f when v(out)=$&vhalf fall=1 td=$&tfall_from
let decision_rise_ns = (tout_r - tclk_r)*1e9
let decision_fall_ns = (tout_f - tclk_f)*1e9
let decision_ns = (decision_rise_ns gt decision_fall_ns)*decision_rise_ns + (decision_rise_ns le decision_fall_ns)*decision_fall_ns
let trip_rise_mv = trip_rise*1e3
let trip_fall_mv = trip_fall*1e3
echo "trip_rise_mv = $&trip_rise_mv"
echo "trip_fall_mv = $&trip_fall_mv"
echo "decision_rise_ns = $&decision_rise_ns"
echo "decision_fall_ns = $&decision_fall_ns"
echo "decision_ns = $&decision_ns"
.endc
.end
