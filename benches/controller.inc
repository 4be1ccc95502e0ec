* Arran SAR controller in d_cosim
.subckt arran_controller dvdd dvss clk rst_n pd cmp hold strobe_en
+ bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drdy

* input thresholds and output levels follow dvdd
.model arran_ctl_in adc_bridge(in_low={0.3*dvdd} in_high={0.7*dvdd}
+ rise_delay=150p fall_delay=150p)
.model arran_ctl_out dac_bridge(out_low=0 out_high={dvdd} out_undef={0.5*dvdd}
+ t_rise=0.4n t_fall=0.4n input_load=1e-12)
.model arran_ctl_sar d_cosim(simulation="$ROOT/build/cosim/arran_sar_cosim.so" delay=100p)

* inputs
ain [clk rst_n pd cmp] [clk_d rst_n_d pd_d cmp_d] arran_ctl_in

* controller
* Index 0 of each list is the top bit of the wrapper's vector, so the lists
* run din[3:0] = {cmp, pd, rst_n, clk} and dout[22:0] from drdy down to ~hold.
asar [cmp_d pd_d rst_n_d clk_d]
+ [drdy_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d
+ bit9_nd bit8_nd bit7_nd bit6_nd bit5_nd bit4_nd bit3_nd bit2_nd bit1_nd bit0_nd
+ strobe_en_nd hold_nd] arran_ctl_sar

* switch controls, inverted back on DVDD
aswitch [hold_nd strobe_en_nd bit9_nd bit8_nd bit7_nd bit6_nd bit5_nd bit4_nd bit3_nd bit2_nd
+ bit1_nd bit0_nd]
+ [hold_n strobe_en_n bit9_n bit8_n bit7_n bit6_n bit5_n bit4_n bit3_n bit2_n bit1_n bit0_n]
+ arran_ctl_out
xhold hold_n hold dvdd dvss arran_outinv
xstrobe strobe_en_n strobe_en dvdd dvss arran_outinv
xbit9 bit9_n bit9 dvdd dvss arran_outinv
xbit8 bit8_n bit8 dvdd dvss arran_outinv
xbit7 bit7_n bit7 dvdd dvss arran_outinv
xbit6 bit6_n bit6 dvdd dvss arran_outinv
xbit5 bit5_n bit5 dvdd dvss arran_outinv
xbit4 bit4_n bit4 dvdd dvss arran_outinv
xbit3 bit3_n bit3 dvdd dvss arran_outinv
xbit2 bit2_n bit2 dvdd dvss arran_outinv
xbit1 bit1_n bit1 dvdd dvss arran_outinv
xbit0 bit0_n bit0 dvdd dvss arran_outinv

* code and ready
aout [d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d drdy_d]
+ [d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drdy] arran_ctl_out

.ends arran_controller
