* Arran wake-up from power-down
.param tclk=62.5n tcase={70*tclk} tasleep={16*tclk} tfirst={16*tclk}
.param lsb={vref/1024}
.include converter.inc

* clock and reset
vclk clk_src 0 pulse(0 {dvdd} 0 0.5n 0.5n {tclk/2-0.5n} {tclk})
vrst rst_src 0 pwl(0 0 {1.6*tclk} 0 {1.6*tclk+0.5n} {dvdd})

* five releases, alternately in the low and high CLK phase
* The converter runs awake for 1 us first, so every release follows 1 us asleep after
* conversions. Each release is followed by three conversions. The third starts sampling 2.14 to
* 2.17 us after the release and gives the reference code. Its DRDY falls 1.5 cycles or more
* before PD rises. The release from a long sleep runs in benches/wake_sleep.sp.
vpd pd_src 0 pwl(0 0
+ {tfirst+0*tcase} 0 {tfirst+0*tcase+0.5n} {dvdd}
+ {tfirst+0*tcase+tasleep+0.75*tclk} {dvdd} {tfirst+0*tcase+tasleep+0.75*tclk+0.5n} 0
+ {tfirst+1*tcase} 0 {tfirst+1*tcase+0.5n} {dvdd}
+ {tfirst+1*tcase+tasleep+0.25*tclk} {dvdd} {tfirst+1*tcase+tasleep+0.25*tclk+0.5n} 0
+ {tfirst+2*tcase} 0 {tfirst+2*tcase+0.5n} {dvdd}
+ {tfirst+2*tcase+tasleep+0.75*tclk} {dvdd} {tfirst+2*tcase+tasleep+0.75*tclk+0.5n} 0
+ {tfirst+3*tcase} 0 {tfirst+3*tcase+0.5n} {dvdd}
+ {tfirst+3*tcase+tasleep+0.25*tclk} {dvdd} {tfirst+3*tcase+tasleep+0.25*tclk+0.5n} 0
+ {tfirst+4*tcase} 0 {tfirst+4*tcase+0.5n} {dvdd}
+ {tfirst+4*tcase+tasleep+0.75*tclk} {dvdd} {tfirst+4*tcase+tasleep+0.75*tclk+0.5n} 0)

* input per release, a quarter LSB off the code centre, alternately above and below:
* mid-scale, 25% and 75%, and 16 LSB either side of mid-scale
vsrc vsrc 0 pwl(0 {512.25*lsb}
+ {tfirst+1*tcase+tclk} {512.25*lsb} {tfirst+1*tcase+tclk+1n} {256.75*lsb}
+ {tfirst+2*tcase+tclk} {256.75*lsb} {tfirst+2*tcase+tclk+1n} {768.25*lsb}
+ {tfirst+3*tcase+tclk} {768.25*lsb} {tfirst+3*tcase+tclk+1n} {496.75*lsb}
+ {tfirst+4*tcase+tclk} {496.75*lsb} {tfirst+4*tcase+tclk+1n} {528.25*lsb})

.control
set num_threads=1
tran 5n 22.9u

* record for the wake-up reader
linearize v(vsrc) v(pd) v(hold) v(drdy) v(xdut.xcmp.nbias) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(vsrc) v(pd) v(hold) v(drdy) v(xdut.xcmp.nbias) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
