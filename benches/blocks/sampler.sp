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
xdc topc p9c 0 0 0 0 0 0 0 0 0 0 0 arran_cdac
vp9c p9c 0 dc 0 ac 1
vtopc topc 0 0

* tracking: full-scale step through 1 kohm into the sampling array
vsrc src 0 pwl(0 0 10n 0 10.5n {vref} 300n {vref} 300.5n 0)
rvin src vin 1k
cvin_w vin 0 40f
xst avdd 0 vin vcm top p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pt on off on off arran_sampler
xdac top p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pt 0 arran_cdac
ctop_w top 0 25f

* hold entry at VIN = 0.2 V and 0.6 V: top switch opens at 400 ns, VIN gates 2 ns later
vton ton 0 pwl(0 {vdd} 400n {vdd} 400.5n 0)
vtonb tonb 0 pwl(0 0 400n 0 400.5n {vdd})
vsp sp 0 pwl(0 {vdd} 402n {vdd} 402.5n 0)
vspb spb 0 pwl(0 0 402n 0 402.5n {vdd})
vinlo srclo 0 0.2
rinlo srclo vinlo 1k
xslo avdd 0 vinlo vcm toplo q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 qt ton tonb sp spb arran_sampler
xdlo toplo q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 qt 0 arran_cdac
ctoplo toplo 0 45f
vinhi srchi 0 0.6
rinhi srchi vinhi 1k
xshi avdd 0 vinhi vcm tophi r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 rt ton tonb sp spb arran_sampler
xdhi tophi r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 rt 0 arran_cdac
ctophi tophi 0 45f

* Loosen abstol to 100 pA, because the drawn sampler's 112 single-finger devices at the default
* 1 pA take five to fifteen times the Newton iterations. The plates charge at uA to mA, and the
* printed figures agree with a 1 pA run to four digits.
.option method=gear reltol=1e-4 abstol=1e-10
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

* charge left on top by the top switch, referred to the input
* Measure just before the VIN gates open. From then on top floats, so their injection moves
* the plates but not the charge on top (with Cpar on top the sum below would misread that).
let qlo = (512*v(q9) + 256*v(q8) + 128*v(q7) + 64*v(q6) + 32*v(q5) + 16*v(q4) + 8*v(q3) + 4*v(q2) + 2*v(q1) + v(q0) + v(qt))/1024 - v(toplo)
let qhi = (512*v(r9) + 256*v(r8) + 128*v(r7) + 64*v(r6) + 32*v(r5) + 16*v(r4) + 8*v(r3) + 4*v(r2) + 2*v(r1) + v(r0) + v(rt))/1024 - v(tophi)
meas tran qlo_before find qlo at=399n
meas tran qlo_after find qlo at=401.9n
meas tran qhi_before find qhi at=399n
meas tran qhi_after find qhi at=401.9n
let inject_lo_mv = (qlo_after - qlo_before)*1e3
let inject_hi_mv = (qhi_after - qhi_before)*1e3
let inject_spread_uv = abs(inject_hi_mv - inject_lo_mv)*1e3
echo "inject_lo_mv = $&inject_lo_mv"
echo "inject_hi_mv = $&inject_hi_mv"
echo "inject_spread_uv = $&inject_spread_uv"
.endc
.end
