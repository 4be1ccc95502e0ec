* Arran sampler on-resistance and tracking

* supplies, references and gate levels
vavdd avdd 0 {vdd}
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 10
von on 0 {vdd}
vlsb lsb 0 {vref/1024}
voff off 0 0

* on-resistance of the MSB gate: p9 held 1 mV above vin, every other plate at vin
vsw vr 0 0.4
vdelta p9r vr 1m
xsr avdd 0 vr vcm vcm p9r vr vr vr vr vr vr vr vr vr vr on off on off arran_sampler

* MSB capacitance of a second array, plates driven, top grounded
xdc topc p9c 0 0 0 0 0 0 0 0 0 0 arran_cdac
vp9c p9c 0 dc 0 ac 1
vtopc topc 0 0

* tracking: full-scale step through 1 kohm into the sampling array
vsrc src 0 pwl(0 0 10n 0 10.5n {vref} 300n {vref} 300.5n 0)
rvin src vin 1k
cvin_w vin 0 40f
xst avdd 0 vin vcm top p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pt on off on off arran_sampler
xdac top p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pt arran_cdac
ctop_w top 0 25f

.option method=gear reltol=1e-4
.control
set num_threads=1

* capacitance of the MSB plate
ac lin 1 1meg 1meg
let c9 = mag(i(vtopc))/(2*pi*1e6)
let c9_ff = c9*1e15
echo "c9_ff = $&c9_ff"

* R_TG over VIN 0 to VREF
dc vsw 0 0.8 0.01
let rtg = 1m/abs(i(vdelta))
let rtg_max = vecmax(rtg)
let rtg_min = vecmin(rtg)
let rtg_spread_ns = (rtg_max - rtg_min)*ac1.c9*1e9
echo "rtg_min_ohm = $&rtg_min"
echo "rtg_max_ohm = $&rtg_max"
echo "rtg_spread_ns = $&rtg_spread_ns"

* input-referred sampling error 250 ns after each edge
tran 0.1n 560n
let veq = (512*v(p9) + 256*v(p8) + 128*v(p7) + 64*v(p6) + 32*v(p5) + 16*v(p4) + 8*v(p3) + 4*v(p2) + 2*v(p1) + v(p0) + v(pt))/1024 - v(top) + v(vcm_src)
let err = v(src) - veq
meas tran err_rise find err at=260n
meas tran err_fall find err at=550n
let track_error_lsb = max(abs(err_rise), abs(err_fall))/v(lsb)[0]
echo "track_error_lsb = $&track_error_lsb"
.endc
.end
