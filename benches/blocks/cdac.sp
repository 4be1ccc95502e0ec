* Arran CDAC charge sharing and total capacitance

* array with the MSB driven, the rest grounded and top floating behind a leak resistor
xdac top p9 rest rest rest rest rest rest rest rest rest rest 0 arran_cdac
vmsb p9 0 dc 0 ac 1
vrest rest 0 dc 0
rleak top 0 1e12

* second array with every plate driven and top held at ground for the total
xtot topt all all all all all all all all all all all 0 arran_cdac
vall all 0 dc 0 ac 1
vtopt topt 0 0

.control
set num_threads=1
ac lin 1 1meg 1meg

* MSB weight from charge sharing, ideally 512 of 1024
let ratio = mag(v(top))
let msb_weight = ratio*1024
let msb_error_lsb = msb_weight - 512
echo "msb_weight_lsb = $&msb_weight"
echo "msb_error_lsb = $&msb_error_lsb"

* total capacitance from the current into the plates
let ctot = mag(i(vtopt))/(2*pi*1e6)
let ctot_pf = ctot*1e12
let unit_ff = ctot*1e15/1024
echo "ctot_pf = $&ctot_pf"
echo "unit_ff = $&unit_ff"
.endc
.end
