* Arran strobe gate delay

* supplies and references
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 10
vhalf half 0 {vdd/2}

* CLK pin at 16 MHz through 100 ohm with 0.5 ns edges, first rising edge at 20 ns
vclk clk_src 0 pulse(0 {vdd} 20n 0.5n 0.5n 30.75n 62.5n)
rclk clk_src clk 100

* strobe enable from the controller's output inverter, asserted at 5 ns
ven en_n_src 0 pwl(0 {dvdd} 5n {dvdd} 5.4n 0)
ren en_n_src en_n 100
xen en_n strobe_en dvdd 0 arran_outinv

* PD held low, pd_a from the power-down buffer
vpd pd_src 0 0
rpd pd_src pd 100
xpdbuf avdd 0 pd pd_a pd_b arran_pdbuf

* the strobe gate into the comparator's latch clock, 1 mV on the input
xclk avdd 0 clk strobe_en pd_a strobe arran_clkgate
vinp inp_src vcm 1m
rinp inp_src inp 1k
xcmp avdd 0 inp vcm strobe pd_a pd_b cmp arran_comparator

* estimated wire of the strobe to the core
cstrobe_w strobe 0 15f

.option method=gear reltol=1e-4
.control
set num_threads=1
tran 50p 160n

* clk to strobe at half supply, both edges of the second cycle
let h = v(half)[0]
meas tran rise_delay trig v(clk) val=$&h td=60n rise=1 targ v(strobe) val=$&h td=60n rise=1
meas tran fall_delay trig v(clk) val=$&h td=60n fall=1 targ v(strobe) val=$&h td=60n fall=1
let rise_ns = rise_delay*1e9
let fall_ns = fall_delay*1e9
let delay_ns = max(rise_ns, fall_ns)
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "delay_ns = $&delay_ns"
.endc
.end
