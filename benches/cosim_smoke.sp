* Arran controller smoke test in d_cosim
.param tclk=62.5n
.include controller.inc

* supply
vdvdd dvdd 0 {dvdd}

* clock, reset and power-down through the source impedances
vclk clk_src 0 pulse(0 {dvdd} 0 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 100n 0 100.5n {dvdd})
rrst rst_src rst_n 100
vpd pd_src 0 pwl(0 0 2.9u 0 2.9005u {dvdd} 3.12u {dvdd} 3.1205u 0)
rpd pd_src pd 100

* comparator stand-in
* Keeps the three top bits of every aligned conversion (code 896). Falling
* edge n is at 31.5 ns + n*tclk, and the bits of a conversion end at edges 11
* to 20 modulo 16. The PD release at 3.12 us keeps that alignment.
vcmp cmp_src 0 pulse(0 {dvdd} 690n 0.5n 0.5n 180n 1u)
rcmp cmp_src cmp 1k

* estimated wire loads on the outputs
chold hold 0 20f
cstrobe strobe_en 0 20f
cb9 bit9 0 20f
cb0 bit0 0 20f
cdrdy drdy 0 20f

xctl dvdd 0 clk rst_n pd cmp hold strobe_en
+ bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drdy arran_controller

.control
set num_threads=1
echo "cosim_smoke: 7 us with a PD pulse from 2.9 to 3.12 us"
tran 0.5n 7u

* count ready pulses
linearize v(drdy) v(dvdd)
let vmid = 0.5*mean(v(dvdd))
let ready = v(drdy) gt vmid
let count = length(ready)
let drdy_count = 0
let k = 1
while k lt count
  if ready[k] gt ready[k-1]
    let drdy_count = drdy_count + 1
  end
  let k = k + 1
end
echo "drdy_count = $&drdy_count"
setplot tran1
let vmid = 0.5*mean(v(dvdd))

* ready timing from reset and PD release
meas tran t_first when v(drdy)=0.6 rise=1
meas tran t_wake when v(drdy)=0.6 rise=3
let first_drdy_ns = (t_first - 100.25e-9)*1e9
let wake_drdy_ns = (t_wake - 3.12025e-6)*1e9
echo "first_drdy_ns = $&first_drdy_ns"
echo "wake_drdy_ns = $&wake_drdy_ns"

* hold and strobe widths
* The first fall of each is at time zero, before the model's first step.
meas tran hold_up when v(hold)=0.6 rise=1
meas tran hold_down when v(hold)=0.6 fall=1 td=$&hold_up
meas tran strobe_up when v(strobe_en)=0.6 rise=1
meas tran strobe_down when v(strobe_en)=0.6 fall=1 td=$&strobe_up
let hold_ns = (hold_down - hold_up)*1e9
let strobe_en_ns = (strobe_down - strobe_up)*1e9
echo "hold_ns = $&hold_ns"
echo "strobe_en_ns = $&strobe_en_ns"

* bits during the first bit cycle and sample
meas tran bit9_bit find v(bit9) at=750n
meas tran bit8_bit find v(bit8) at=750n
meas tran bit9_sample find v(bit9) at=1.4u
meas tran bit8_sample find v(bit8) at=1.4u

* codes read at the falling edge of each ready pulse
let code_min = 1024
let code_max = -1
let n = 1
while n <= 5
  meas tran c9 find v(d9) when v(drdy)=0.6 fall=$&n
  meas tran c8 find v(d8) when v(drdy)=0.6 fall=$&n
  meas tran c7 find v(d7) when v(drdy)=0.6 fall=$&n
  meas tran c6 find v(d6) when v(drdy)=0.6 fall=$&n
  meas tran c5 find v(d5) when v(drdy)=0.6 fall=$&n
  meas tran c4 find v(d4) when v(drdy)=0.6 fall=$&n
  meas tran c3 find v(d3) when v(drdy)=0.6 fall=$&n
  meas tran c2 find v(d2) when v(drdy)=0.6 fall=$&n
  meas tran c1 find v(d1) when v(drdy)=0.6 fall=$&n
  meas tran c0 find v(d0) when v(drdy)=0.6 fall=$&n
  let code = 512*(c9 gt vmid) + 256*(c8 gt vmid) + 128*(c7 gt vmid) + 64*(c6 gt vmid)
  + + 32*(c5 gt vmid) + 16*(c4 gt vmid) + 8*(c3 gt vmid) + 4*(c2 gt vmid) + 2*(c1 gt vmid) + (c0 gt vmid)
  if code lt code_min
    let code_min = code
  end
  if code gt code_max
    let code_max = code
  end
  let n = n + 1
end
echo "code_min = $&code_min"
echo "code_max = $&code_max"
.endc
.end
