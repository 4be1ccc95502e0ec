* Arran switch bank MSB settling with the array as load

* supplies and references
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvref vref_src 0 {vref}
rvref vref_src vref 10
cvref_w vref 0 40f
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 10
vlsb lsb 0 {vref/1024}

* controls: en high, pd low, MSB bit through a controller output inverter
ven en 0 {vdd}
vpd pd 0 0
vbit bit_src 0 pwl(0 {dvdd} 20n {dvdd} 20.5n 0 60n 0 60.5n {dvdd})
rbit bit_src bit_in 100
xinv bit_in bit9 dvdd 0 arran_outinv
cen_w en 0 30f

* array held by an open sampler, top starting at VCM
xsamp avdd 0 vcm vcm top p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pt 0 avdd 0 avdd arran_sampler
xdac top p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pt 0 arran_cdac
ctop_w top 0 25f
* latch input estimated
ccmp top 0 20f

* switch bank, every other bit at 0
xbank avdd 0 vref p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pt bit9 0 0 0 0 0 0 0 0 0 en pd arran_switchbank
.ic v(top)={vcm}

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(top) v(p9) v(bit9) v(avdd) v(vref) v(lsb) v(xbank.p9_gate_n) v(xbank.p9_gate_p)
tran 0.02n 100n

* settle top to 1/4 LSB after the MSB goes to VREF and back
let ulsb = v(lsb)[0]
meas tran vup find v(top) at=59n
meas tran vdown find v(top) at=99n
let eup = abs(v(top) - vup)
let edown = abs(v(top) - vdown)
meas tran t_bit_up when v(bit9)=0.5*v(avdd) rise=1
meas tran t_bit_down when v(bit9)=0.5*v(avdd) fall=1
meas tran t_up_last when eup=0.25*ulsb fall=last from=20n to=59n
meas tran t_down_last when edown=0.25*ulsb fall=last from=60n to=99n
let settle_up_ns = (t_up_last - t_bit_up)*1e9
let settle_down_ns = (t_down_last - t_bit_down)*1e9
let settle_ns = max(settle_up_ns, settle_down_ns)
let step_mv = (vup - vdown)*1e3
echo "step_mv = $&step_mv"
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"
echo "settle_ns = $&settle_ns"

* break-before-make: gate drive left on both MSB switches at once (PMOS source at vref)
let drive_n = v(xbank.p9_gate_n)
let drive_p = v(vref) - v(xbank.p9_gate_p)
let overlap = (drive_n + drive_p - abs(drive_n - drive_p))/2
meas tran overlap_max max overlap from=15n to=99n
let bbm_overlap_mv = overlap_max*1e3
echo "bbm_overlap_mv = $&bbm_overlap_mv"
.endc
.end
