* Arran comparator offset
.include ../cells/arran_comparator.spice
* Strobes at 32 MHz, the 2 MS/s clock, to halve the run. Over 90 fixed-seed samples this deck
* came within 0.07 mV of one strobing at 16 MHz with a 0.1 ns step cap.
.param tclk=31.25n tfirst=40n tpair={2*tclk}
.param force=50m step_up=16m step_down=1m
.param ttest_up={tfirst+3*tclk} ttest_down={tfirst+23*tclk}
.csparam tstop={tfirst+34*tclk}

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

* Every strobe pair is a forcing strobe and a test strobe. The forcing strobe sees VCM - 50 mV
* in the first search and VCM + 50 mV in the second, beyond any trip point that either can
* find, so each search meets one side of the hysteresis and their mean cancels it.
vforce force_on 0 pulse(0 1 {tfirst-15n} 1n 1n 29.5n {tpair})
vphase first 0 pwl(0 1 {ttest_down-tclk-5n} 1 {ttest_down-tclk-4n} 0)
btop top_src 0 v = {vcm} + v(force_on)*(v(first)*{-force} + (1-v(first))*{force})
+ + (1-v(force_on))*(v(level_up) + (1-v(first))*v(level_down))

* Step the level toward the trip point after each test strobe, while the forcing level is
* on, and halve the step at every pair. The first search covers +-32 mV in 10 steps, the
* second +-2 mV around the first result in 6 steps. out is high below the trip point.
vwindow window 0 pulse(0 1 {ttest_up+19n} 1n 1n 4n {tpair})
bdecide decide 0 v = tanh((v(out) - {vdd/2})/20m)
bstep_up 0 level_up i = 1p/5n*v(window)*v(first)*v(decide)
+ *{step_up}*pow(0.5, floor((time - {ttest_up})/{tpair}))
bstep_down 0 level_down i = 1p/5n*v(window)*(1-v(first))*v(decide)
+ *{step_down}*pow(0.5, floor((time - {ttest_down})/{tpair}))
cup level_up 0 1p
cdown level_down 0 1p

* Gear, the shunt, the looser current and voltage tolerances (100 pA, 10 uV) and the
* 0.25 ns step cap keep the time step from stalling at ss_cold in some samples.
.option method=gear reltol=1e-4 rshunt=1e12 abstol=1e-10 vntol=1e-5
.control
set num_threads=1
echo "offset: two bisections of the top plate, 16 test strobes in all"
save top vcm out level_up level_down
tran 0.5n $&tstop 0 0.25n

* search results: the top plate level minus VCM at the end of each search
meas tran dv_up find v(level_up) at=$&tstop
meas tran dv_step find v(level_down) at=$&tstop
let dv_down = dv_up + dv_step

* a search that ends at the edge of its range has not found the trip point
if abs(dv_up) gt 31.9m
  echo "error: the trip point lies outside +-32 mV"
  quit 1
end
if abs(dv_step) gt 1.95m
  echo "error: the hysteresis exceeds the second search's 2 mV"
  quit 1
end

let offset_mv = (dv_up + dv_down)/2*1e3
let hysteresis_mv = (dv_up - dv_down)*1e3
echo "hysteresis_mv = $&hysteresis_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
