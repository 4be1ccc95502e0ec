* Arran comparator wake-up
.include ../../cells/arran_comparator.spice
.param tclk=62.5n tpd=500n small=0.4m

* supplies and references
vavdd avdd 0 {vdd}
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 10
* estimated VCM bus wire, as in the converter
cvcm vcm 0 20f

* PD released at tpd; pd_b from an inverter as the power-down buffer makes it
vpd pd_src 0 pulse({vdd} 0 {tpd} 0.5n 0.5n 10u 20u)
rpd pd_src pd 100
xinv_p pd_b pd avdd avdd sg13_lv_pmos w=1u l=0.13u
xinv_n pd_b pd 0 0 sg13_lv_nmos w=0.5u l=0.13u

* strobe held low in power-down, first rise 20 ns after release
vclk clk_src 0 pulse(0 {vdd} {tpd+20n} 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_src clk 100

* top plate alternates half an LSB either side of VCM, moving while the strobe is low
vtop top_src 0 pulse({vcm-small} {vcm+small} {tpd+60n} 0.5n 0.5n {tclk-0.5n} {2*tclk})
rtop top_src top 200
ctop top 0 2.2p

xcmp avdd 0 vcm top clk pd pd_b out arran_comparator
cout out 0 10f

.option method=gear reltol=1e-4
.control
set num_threads=1
echo "wake: 0.4 mV decisions from PD release"
tran 0.5n 1.52u
meas tran vsup avg v(avdd) from=0 to=10n

* read out 20 ns after each strobe; it must be high on even strobes
let k = 0
let expect = 1
let last_bad = -1
let errors = 0
repeat 16
  let ts = 540n + k*62.5n
  meas tran vo find v(out) at=$&ts
  let wrong = abs((vo gt vsup/2) - expect)
  let errors = errors + wrong
  let last_bad = wrong*k + (1 - wrong)*last_bad
  let expect = 1 - expect
  let k = k + 1
end

* time from PD release to the first strobe after the last wrong decision
let wake_ns = 20 + (last_bad + 1)*62.5
echo "decision_errors = $&errors"
echo "wake_ns = $&wake_ns"
.endc
.end
