* Arran wake-up from a long sleep
.param tclk=62.5n tasleep={16*tclk} tstart={4*tclk}
.param lsb={vref/1024}
.include converter.inc

* clock and reset
vclk clk_src 0 pulse(0 {dvdd} 0 0.5n 0.5n {tclk/2-0.5n} {tclk})
vrst rst_src 0 pwl(0 0 {1.6*tclk} 0 {1.6*tclk+0.5n} {dvdd})

* one release in the high CLK phase, three conversions after it
* PD is high at time zero, so the operating point is the state that a long sleep leaves at the
* corner, with each plate where the leakage of its off switches holds it. The comparator's
* output latch comes out of that operating point balanced, and tips to a rail within 150 ns.
* The third conversion starts sampling about 2.15 us after the release and gives the reference.
vpd pd_src 0 pwl(0 {dvdd} {tstart+tasleep+0.25*tclk} {dvdd} {tstart+tasleep+0.25*tclk+0.5n} 0)
vsrc vsrc 0 {512.75*lsb}

.control
set num_threads=1
tran 5n 4.7u

* state left by the long sleep
meas tran sleep_top find v(xdut.top) at=0
meas tran sleep_msb find v(xdut.p9) at=0
meas tran sleep_lsb find v(xdut.p0) at=0
echo "sleep_top_v = $&sleep_top"
echo "sleep_msb_plate_v = $&sleep_msb"
echo "sleep_lsb_plate_v = $&sleep_lsb"

* record for the wake-up reader
linearize v(vsrc) v(pd) v(hold) v(drdy) v(xdut.xcmp.nbias) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(vsrc) v(pd) v(hold) v(drdy) v(xdut.xcmp.nbias) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
