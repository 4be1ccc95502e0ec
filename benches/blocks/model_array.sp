* Arran array and sampler figures for the model
* benches/model.py sets unit_w, unit_l (the CDAC unit), ctop_wire (the top plate's wire load)
* and vin_hold.

* supplies, references and gate levels
vavdd avdd 0 {vdd}
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 10
von on 0 {vdd}
voff off 0 0

* one unit capacitor, driven alone
xunit unit 0 cap_cmim w={unit_w} l={unit_l}
vunit unit 0 dc 0 ac 1

* top plate in hold: plates grounded, switches off, comparator biased with the strobe low
xsa avdd 0 vina vcm topa 0 0 0 0 0 0 0 0 0 0 0 off on off on arran_sampler
xda topa 0 0 0 0 0 0 0 0 0 0 0 0 arran_cdac
ctopa topa 0 {ctop_wire}
xcmpa avdd 0 vcm topa 0 0 avdd cmpa arran_comparator
vina vina 0 {vin_hold}
vtopa topa 0 dc {vcm} ac 1

* on-resistance of the MSB gate: p9 held 1 mV above vin, every other plate at vin
vsw vr 0 0.4
vdelta p9r vr 1m
xsr avdd 0 vr vcm vcm p9r vr vr vr vr vr vr vr vr vr vr on off on off arran_sampler

* hold entry at vin_hold: top switch opens at 20 ns, the VIN gates 2 ns later
vton ton 0 pwl(0 {vdd} 20n {vdd} 20.5n 0)
vtonb tonb 0 pwl(0 0 20n 0 20.5n {vdd})
vsp sp 0 pwl(0 {vdd} 22n {vdd} 22.5n 0)
vspb spb 0 pwl(0 0 22n 0 22.5n {vdd})
vinb srcb 0 {vin_hold}
rinb srcb vinb 1k
xsb avdd 0 vinb vcm topb b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt ton tonb sp spb arran_sampler
xdb topb b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt 0 arran_cdac
ctopb topb 0 {ctop_wire}
xcmpb avdd 0 vcm topb 0 0 avdd cmpb arran_comparator

.option method=gear reltol=1e-4
.control
set num_threads=1

* unit and top-plate capacitance
ac lin 1 1meg 1meg
let unit_f = mag(i(vunit))/(2*pi*1e6)
let top_f = mag(i(vtopa))/(2*pi*1e6)
let unit_ff = unit_f*1e15
let top_ff = top_f*1e15
echo "unit_ff = $&unit_ff"
echo "top_ff = $&top_ff"

* R_TG over VIN 0 to VREF
dc vsw 0 0.8 0.02
let rtg = 1m/abs(i(vdelta))
set wr_singlescale
set wr_vecnames
wrdata rtg.txt rtg

* top and plate steps across the top switch's turn-off, before the VIN gates open
tran 0.02n 23n 0 0.05n
meas tran top_before find v(topb) at=19.9n
meas tran top_after find v(topb) at=21.9n
meas tran plate_before find v(b9) at=19.9n
meas tran plate_after find v(b9) at=21.9n
let top_step_mv = (top_after - top_before)*1e3
let plate_step_mv = (plate_after - plate_before)*1e3
echo "top_step_mv = $&top_step_mv"
echo "plate_step_mv = $&plate_step_mv"
.endc
.end
