* Arran DC transfer at 2 MS/s
* VIN steps a quarter cycle clear of every CLK edge, so no two sources set the same breakpoint.
.param tclk=31.25n tconv={16*tclk} tfirst={3.75*tclk}
.include converter.inc
.include dc_input.inc

* clock, reset and power-down
vclk clk_src 0 pulse(0 {dvdd} 0 0.5n 0.5n {tclk/2-0.5n} {tclk})
vrst rst_src 0 pwl(0 0 {1.6*tclk} 0 {1.6*tclk+0.5n} {dvdd})
vpd pd_src 0 0

.control
set num_threads=1
tran 2.5n 8.3u

* supply currents while converting
meas tran iavdd avg i(vavdd) from=0.5u to=8u
meas tran ivref avg i(vvref) from=0.5u to=8u
meas tran idvdd avg i(vdvdd) from=0.5u to=8u
let iavdd_ua = -iavdd*1e6
let ivref_ua = -ivref*1e6
let idvdd_ua = -idvdd*1e6
echo "iavdd_ua = $&iavdd_ua"
echo "ivref_ua = $&ivref_ua"
echo "idvdd_ua = $&idvdd_ua"

* record for the code reader
linearize v(vsrc) v(hold) v(drdy) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
set wr_singlescale
set wr_vecnames
wrdata dc2.txt v(vsrc) v(hold) v(drdy) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
