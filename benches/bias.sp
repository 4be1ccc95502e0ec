* Arran bias start-up
.param tpd=1u tramp=0.1u ramp=1u tend=3.1u

* release case: supply up, PD falls at tpd
vavdd_r avdd_r 0 {vdd}
vmeas_r avdd_r bias_r 0
vpd_r pd_src_r 0 pulse({vdd} 0 {tpd} 0.5n 0.5n 10u 20u)
rpd_r pd_src_r pd_r 100

* ramp case: supply rises from 0 in 1 us, PD held low
vavdd_s avdd_s 0 pwl(0 0 {tramp} 0 {tramp+ramp} {vdd})
vmeas_s avdd_s bias_s 0
vpd_s pd_src_s 0 0
rpd_s pd_src_s pd_s 100

* VCM for the preamp inputs
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 10

* pd_b from an inverter on each supply, as the power-down buffer makes it
xinv_rp pd_b_r pd_r avdd_r avdd_r sg13_lv_pmos w=1u l=0.13u
xinv_rn pd_b_r pd_r 0 0 sg13_lv_nmos w=0.5u l=0.13u
xinv_sp pd_b_s pd_s avdd_s avdd_s sg13_lv_pmos w=1u l=0.13u
xinv_sn pd_b_s pd_s 0 0 sg13_lv_nmos w=0.5u l=0.13u

* the whole core with the strobe held low, so the supply current is the bias and preamp tail
xcmp_r bias_r 0 vcm vcm 0 pd_r pd_b_r out_r arran_comparator
xcmp_s bias_s 0 vcm vcm 0 pd_s pd_b_s out_s arran_comparator

.option method=gear reltol=1e-4
.control
set num_threads=1
echo "bias: PD release at 1 us, and a 1 us supply ramp"
tran 0.5n 3.1u

* settled currents over the last 200 ns
meas tran ifin_r avg i(vmeas_r) from=2.9u to=3.1u
meas tran ifin_s avg i(vmeas_s) from=2.9u to=3.1u

* last time each current lies outside 2% of its settled value
let out_r = abs(i(vmeas_r) - ifin_r) gt 0.02*abs(ifin_r)
let out_s = abs(i(vmeas_s) - ifin_s) gt 0.02*abs(ifin_s)
let t_r = (vecmax(time*out_r) - 1u)*1e9
let t_s = (vecmax(time*out_s) - 1.1u)*1e9
let t_r = t_r*(t_r gt 0)
let t_s = t_s*(t_s gt 0)

* a core that settles under 2 uA never started: report the whole span
let span_ns = 2000
let t_r = (ifin_r gt 2e-6)*t_r + (ifin_r le 2e-6)*span_ns
let t_s = (ifin_s gt 2e-6)*t_s + (ifin_s le 2e-6)*span_ns
let startup_release_ns = t_r
let startup_ramp_ns = t_s
let startup_ns = (t_r gt t_s)*t_r + (t_r le t_s)*t_s
let icore_ua = ifin_r*1e6
echo "startup_release_ns = $&startup_release_ns"
echo "startup_ramp_ns = $&startup_ramp_ns"
echo "startup_ns = $&startup_ns"
echo "icore_ua = $&icore_ua"
.endc
.end
