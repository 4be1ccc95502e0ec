* Arran power-down buffer delay

* supplies and references
vavdd avdd 0 {vdd}
vvref vref_src 0 {vref}
rvref vref_src vref 10
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 10
vhalf half 0 {vdd/2}
vlo lo 0 0

* PD pin through 100 ohm with 0.5 ns edges, released at 20 ns and asserted again at 100 ns
vpd pd_src 0 pwl(0 {vdd} 20n {vdd} 20.5n 0 100n 0 100.5n {vdd})
rpd pd_src pd 100
xpdbuf avdd 0 pd pd_a pd_b arran_pdbuf

* pd_a and pd_b loads as wired in the analog top, every other control idle
xseq avdd 0 lo pd_a top_on top_on_b samp samp_b en arran_sequencer
xclk avdd 0 lo lo pd_a strobe arran_clkgate
xcmp avdd 0 vcm vcm strobe pd_a pd_b cmp arran_comparator
xbank avdd 0 vref plates plates plates plates plates plates plates plates plates plates plates
+ lo lo lo lo lo lo lo lo lo lo en pd_a arran_switchbank
cplates plates 0 1p
rplates plates 0 1meg

* estimated wire of pd_a and pd_b across the macro
cpd_w pd_a 0 30f
cpdb_w pd_b 0 20f

.option method=gear reltol=1e-4
.control
set num_threads=1
tran 50p 130n

* pd to pd_a and pd_b at half supply, on release and on assertion
let h = v(half)[0]
meas tran release_a trig v(pd) val=$&h fall=1 targ v(pd_a) val=$&h fall=1
meas tran release_b trig v(pd) val=$&h fall=1 targ v(pd_b) val=$&h rise=1
meas tran assert_a trig v(pd) val=$&h td=80n rise=1 targ v(pd_a) val=$&h td=80n rise=1
meas tran assert_b trig v(pd) val=$&h td=80n rise=1 targ v(pd_b) val=$&h td=80n fall=1
let release_ns = max(release_a, release_b)*1e9
let assert_ns = max(assert_a, assert_b)*1e9
let delay_ns = max(release_ns, assert_ns)
echo "release_ns = $&release_ns"
echo "assert_ns = $&assert_ns"
echo "delay_ns = $&delay_ns"
.endc
.end
