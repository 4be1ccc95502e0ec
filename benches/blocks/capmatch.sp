* Arran unit capacitor mismatch
* two units of the CDAC, each driven alone
va a 0 dc 0 ac 1
vb b 0 dc 0 ac 1
xca a 0 cap_cmim w=1.14u l=1.14u
xcb b 0 cap_cmim w=1.14u l=1.14u

.control
set num_threads=1
ac lin 1 1meg 1meg
let ca = mag(i(va))/(2*pi*1e6)
let cb = mag(i(vb))/(2*pi*1e6)
let unit_a_ff = ca*1e15
let unit_b_ff = cb*1e15
let unit_mismatch_pct = (ca - cb)/cb*100
echo "unit_a_ff = $&unit_a_ff"
echo "unit_b_ff = $&unit_b_ff"
echo "unit_mismatch_pct = $&unit_mismatch_pct"
.endc
.end
