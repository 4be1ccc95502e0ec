* Arran power-down current
.param tclk=62.5n
.include converter.inc

* ngspice's own 1 pA, since the figure is a sum of nanoampere leakages
.option abstol=1e-12

* clock keeps running in power-down; VIN at mid-scale
vclk clk_src 0 pulse(0 {dvdd} 0 0.5n 0.5n {tclk/2-0.5n} {tclk})
vrst rst_src 0 pwl(0 0 {1.6*tclk} 0 {1.6*tclk+0.5n} {dvdd})
vsrc vsrc 0 {512.5*vref/1024}

* one conversion, then power-down from 1.5 us
vpd pd_src 0 pwl(0 0 1.5u 0 {1.5u+0.5n} {dvdd})

.control
set num_threads=1
tran 5n 4u

* mean currents over the last microsecond, each supply taken at its magnitude
meas tran iavdd avg i(vavdd) from=3u to=4u
meas tran ivref avg i(vvref) from=3u to=4u
meas tran ivcm avg i(vvcm) from=3u to=4u
meas tran idvdd avg i(vdvdd) from=3u to=4u
let ipd_ua = (abs(iavdd) + abs(ivref) + abs(ivcm))*1e6
let iavdd_na = -iavdd*1e9
let ivref_na = -ivref*1e9
let ivcm_na = -ivcm*1e9
let idvdd_ua = -idvdd*1e6
echo "ipd_ua = $&ipd_ua"
echo "pd_iavdd_na = $&iavdd_na"
echo "pd_ivref_na = $&ivref_na"
echo "pd_ivcm_na = $&ivcm_na"
echo "idvdd_ua = $&idvdd_ua"
.endc
.end
