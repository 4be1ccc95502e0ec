* Converter under test
.include ../cells/arran_comparator.spice
.include ../cells/arran_analog.spice
.include controller.inc

* supplies and references
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvref vref_src 0 {vref}
rvref vref_src vref 10
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 10

* source impedances of the bench's signals
rvin vsrc vin 1k
rclk clk_src clk 100
rpd pd_src pd 100
rrst rst_src rst_n 100

* analog macro and controller
xdut avdd 0 vref vcm vin clk pd hold strobe_en
+ bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 cmp arran_analog
xctl dvdd 0 clk rst_n pd cmp hold strobe_en
+ bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drdy arran_controller

* simulator options of every converter deck
* reltol=1e-3 holds the top plate within 20 uV of reltol=1e-4 at every strobe, in half the time.
* d_cosim's outputs read 0 until its first step, which the output inverters turn into hold, so
* the top plate has no DC path at the operating point. rshunt gives each node 1e13 ohm to ground
* (65 fA at VCM), and the operating point converges at tt, ss_cold and ff_hot.
* abstol=1e-10 halves the run at ff_hot, where the extracted leaves' single-finger devices
* leak enough to need many more Newton steps at 1 pA, and leaves every code unchanged. The pd
* deck reads nanoampere currents and sets 1 pA again.
.option method=gear reltol=1e-3 rshunt=1e13 abstol=1e-10

* controller outputs at their reset levels for the operating point
* d_cosim's outputs read 0 until its first step, which leaves the top plate floating in the
* operating point, and at tt that failed once the first DC level moved a quarter LSB. With the
* reset levels the top switch and the VIN gates are closed, and it converges at every corner.
* In PD the analog gating holds every switch off whatever these levels are.
.ic v(hold)=0 v(strobe_en)=0 v(bit9)={dvdd} v(bit8)=0 v(bit7)=0 v(bit6)=0 v(bit5)=0
+ v(bit4)=0 v(bit3)=0 v(bit2)=0 v(bit1)=0 v(bit0)=0
