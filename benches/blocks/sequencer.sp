* Arran hold sequencer non-overlap with its real loads

* supplies and references
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvref vref_src 0 {vref}
rvref vref_src vref 10
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 10
vvin vin_src 0 0.4
rvin vin_src vin 1k
vpd pd 0 0

* hold from a controller output inverter: high from 50 ns to 100 ns
vhold hold_src 0 pwl(0 {dvdd} 50n {dvdd} 50.5n 0 100n 0 100.5n {dvdd})
rhold hold_src hold_in 100
xinv hold_in hold dvdd 0 arran_outinv

* sequencer, sampler, array and switch bank as on the macro
xseq avdd 0 hold pd top_on top_on_b samp samp_b en arran_sequencer
xsamp avdd 0 vin vcm top p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pt top_on top_on_b samp samp_b arran_sampler
xdac top p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pt 0 arran_cdac
xbank avdd 0 vref p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pt avdd 0 0 0 0 0 0 0 0 0 en pd arran_switchbank

* estimated wire loads, as on the analog top
ctop_w top 0 25f
cvin_w vin 0 40f
cvref_w vref 0 40f
cvcm_w vcm 0 20f
cen_w en 0 30f
ccmp top 0 20f

* The bench starts from power-up (tran ... uic) because the operating point failed in some
* mismatch draws at ss_cold, with NaN on every node.
.option method=gear reltol=1e-4
.control
set num_threads=1
tran 0.02n 130n uic

* gate edges: off means within 10% of the rail
meas tran vsup find v(avdd) at=20n
let lo = 0.1*vsup
let hi = 0.9*vsup
meas tran t_top_off when v(top_on)=lo fall=1 td=20n
meas tran t_topb_off when v(top_on_b)=hi rise=1 td=20n
meas tran t_samp_start when v(samp)=hi fall=1 td=20n
meas tran t_sampb_start when v(samp_b)=lo rise=1 td=20n
meas tran t_samp_off when v(samp)=lo fall=1 td=20n
meas tran t_sampb_off when v(samp_b)=hi rise=1 td=20n
meas tran t_en_start when v(en)=lo rise=1 td=20n
meas tran t_en_off when v(en)=lo fall=1 td=20n
meas tran t_samp_on when v(samp)=lo rise=1 td=20n
meas tran t_sampb_on when v(samp_b)=hi fall=1 td=20n
meas tran t_top_on when v(top_on)=lo rise=1 td=20n
meas tran t_topb_on when v(top_on_b)=hi fall=1 td=20n
meas tran t_samp_hi when v(samp)=hi rise=1 td=20n
meas tran t_bsp_off when v(xbank.p9_gate_p)=hi rise=1 td=20n
meas tran t_bsn_off when v(xbank.p8_gate_n)=lo fall=1 td=20n
meas tran t_sampb_lo when v(samp_b)=lo fall=1 td=20n

* gaps between one switch turning off and the next starting to turn on
let gap_top_samp_ns = (min(t_samp_start, t_sampb_start) - max(t_top_off, t_topb_off))*1e9
let gap_samp_en_ns = (t_en_start - max(t_samp_off, t_sampb_off))*1e9
let gap_en_samp_ns = (min(min(t_samp_on, t_sampb_on), min(t_top_on, t_topb_on)) - t_en_off)*1e9
let samp_rise_ns = (t_samp_hi - t_samp_on)*1e9
let sampb_fall_ns = (t_sampb_lo - t_sampb_on)*1e9
echo "gap_top_samp_ns = $&gap_top_samp_ns"
echo "gap_samp_en_ns = $&gap_samp_en_ns"
echo "gap_en_samp_ns = $&gap_en_samp_ns"
echo "samp_rise_ns = $&samp_rise_ns"

* same gap seen from the bit switch gates themselves (MSB to VREF, bit 8 to ground)
let gap_switch_samp_ns = (min(t_samp_on, t_sampb_on) - max(t_bsp_off, t_bsn_off))*1e9
echo "gap_switch_samp_ns = $&gap_switch_samp_ns"
echo "sampb_fall_ns = $&sampb_fall_ns"

* smallest of the gaps
let gap_min_ns = min(min(gap_top_samp_ns, gap_samp_en_ns), min(gap_en_samp_ns, gap_switch_samp_ns))
echo "gap_min_ns = $&gap_min_ns"
.endc
.end
