* Arran wake-up from power-down
.param tclk=62.5n tcase={54*tclk} tasleep={16*tclk}
.param lsb={vref/1024}
.include converter.inc

* clock and reset
vclk clk_src 0 pulse(0 {dvdd} 0 0.5n 0.5n {tclk/2-0.5n} {tclk})
vrst rst_src 0 pwl(0 0 {1.6*tclk} 0 {1.6*tclk+0.5n} {dvdd})

* six releases, each after 1 us asleep, alternately in the high and low CLK phase
vpd pd_src 0 pwl(0 {dvdd}
+ {0*tcase+tasleep+0.25*tclk} {dvdd} {0*tcase+tasleep+0.25*tclk+0.5n} 0
+ {1*tcase} 0 {1*tcase+0.5n} {dvdd}
+ {1*tcase+tasleep+0.75*tclk} {dvdd} {1*tcase+tasleep+0.75*tclk+0.5n} 0
+ {2*tcase} 0 {2*tcase+0.5n} {dvdd}
+ {2*tcase+tasleep+0.25*tclk} {dvdd} {2*tcase+tasleep+0.25*tclk+0.5n} 0
+ {3*tcase} 0 {3*tcase+0.5n} {dvdd}
+ {3*tcase+tasleep+0.75*tclk} {dvdd} {3*tcase+tasleep+0.75*tclk+0.5n} 0
+ {4*tcase} 0 {4*tcase+0.5n} {dvdd}
+ {4*tcase+tasleep+0.25*tclk} {dvdd} {4*tcase+tasleep+0.25*tclk+0.5n} 0
+ {5*tcase} 0 {5*tcase+0.5n} {dvdd}
+ {5*tcase+tasleep+0.75*tclk} {dvdd} {5*tcase+tasleep+0.75*tclk+0.5n} 0)

* input per release: mid-scale twice, 25% and 75%, and 16 LSB either side of mid-scale
vsrc vsrc 0 pwl(0 {512.5*lsb}
+ {2*tcase+tclk} {512.5*lsb} {2*tcase+tclk+1n} {256.5*lsb}
+ {3*tcase+tclk} {256.5*lsb} {3*tcase+tclk+1n} {768.5*lsb}
+ {4*tcase+tclk} {768.5*lsb} {4*tcase+tclk+1n} {496.5*lsb}
+ {5*tcase+tclk} {496.5*lsb} {5*tcase+tclk+1n} {528.5*lsb})

.option method=gear reltol=1e-4
.control
set num_threads=1
tran 5n 20.25u

* record for the wake-up reader
linearize v(vsrc) v(pd) v(hold) v(drdy) v(xdut.xcmp.nbias) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(vsrc) v(pd) v(hold) v(drdy) v(xdut.xcmp.nbias) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
