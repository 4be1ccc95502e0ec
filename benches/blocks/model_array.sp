* Arran array and sampler figures for the model
* benches/model.py sets unit_w, unit_l (the CDAC unit), ctop_wire (the top plate's wire load
* between the array and the core) and vin_hold.

* supplies, references and gate levels
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvref vref_src 0 {vref}
rvref vref_src vref 10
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

* hold entry at vin_hold, with the converter's own sequencer driving the top switch
* hold rises at 20 ns through a controller output inverter. The top switch opens first, then the
* VIN gates, then the bank throws the MSB plate to VREF and the rest to ground.
vhold hold_src 0 pwl(0 {dvdd} 20n {dvdd} 20.5n 0)
rhold hold_src hold_in 100
xhold hold_in hold dvdd 0 arran_outinv
xseq avdd 0 hold 0 ton tonb sp spb en arran_sequencer
vinb srcb 0 {vin_hold}
rinb srcb vinb 1k
xsb avdd 0 vinb vcm topb b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt ton tonb sp spb arran_sampler
xdb topb b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt 0 arran_cdac
ctopb topb 0 {ctop_wire}
xcmpb avdd 0 vcm topb 0 0 avdd cmpb arran_comparator
xbank avdd 0 vref b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt avdd 0 0 0 0 0 0 0 0 0 en 0 arran_switchbank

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

* top plate before the hold edge and once the bank has settled the plates
* The plates move with the VIN gates' own injection as they open, which leaves the top node's
* charge alone, so the charge is read from the settled plates at VREF and ground.
tran 0.02n 50n 0 0.05n
let middle = 0.5*v(avdd)[0]
meas tran top_before find v(topb) at=19.9n
meas tran plate_before find v(b9) at=19.9n
meas tran top_final find v(topb) at=49n
meas tran msb_final find v(b9) at=49n
meas tran rest_final find v(b8) at=49n
meas tran top_off_ns when v(ton)=middle fall=1
meas tran samp_off_ns when v(sp)=middle fall=1
meas tran en_on_ns when v(en)=middle rise=1
let gap_ns = (samp_off_ns - top_off_ns)*1e9
let en_gap_ns = (en_on_ns - samp_off_ns)*1e9
echo "top_before_v = $&top_before"
echo "plate_before_v = $&plate_before"
echo "top_final_v = $&top_final"
echo "msb_final_v = $&msb_final"
echo "rest_final_v = $&rest_final"
echo "top_to_vin_gates_ns = $&gap_ns"
echo "vin_gates_to_bank_ns = $&en_gap_ns"
.endc
.end
