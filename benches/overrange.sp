* Arran conversion of inputs beyond the range
* VIN steps a quarter cycle clear of every CLK edge, so no two sources set the same breakpoint.
.param tclk=62.5n tconv={16*tclk} tfirst={3.75*tclk}
.include converter.inc

* clock, reset and power-down as in the dc deck
vclk clk_src 0 pulse(0 {dvdd} 0 0.5n 0.5n {tclk/2-0.5n} {tclk})
vrst rst_src 0 pwl(0 0 {1.6*tclk} 0 {1.6*tclk+0.5n} {dvdd})
vpd pd_src 0 0

* 50 mV above VREF, then 50 mV below ground from the dc deck's first step on
vsrc vsrc 0 pwl(0 {vref+50m} {tfirst+11*tclk} {vref+50m} {tfirst+11*tclk+1n} -50m)

.control
set num_threads=1
echo "overrange: VREF + 50 mV, then -50 mV twice"
tran 5n 3.4u

* record for the code reader
linearize v(vsrc) v(hold) v(drdy) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
set wr_singlescale
set wr_vecnames
wrdata overrange.txt v(vsrc) v(hold) v(drdy) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
