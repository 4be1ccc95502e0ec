* Arran comparator noise
.include ../cells/arran_bias.spice
.include ../cells/arran_preamp.spice
.include ../cells/arran_latch.spice
.param x_drop=0.2 handover_drop=0.3

* supplies and references
vavdd avdd 0 {vdd}
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 10
vpd pd 0 0
vpdb pd_b 0 {vdd}

* top plate at VCM, the noise input
vtop top 0 dc {vcm} ac 1

* preamp at its operating point, loaded by the latch in reset
xbias avdd 0 pd pd_b nbias arran_bias
xpre avdd 0 vcm top outp outn nbias arran_preamp
xlat avdd 0 outp outn 0 out arran_latch

* Latch alone, integrating: clk high, inputs at the preamp's output common mode, sp and sn
* held at AVDD as just after reset, x1 and x2 held x_drop below it, half-way to where the
* NMOS cross pair turns on. The input pair's drain currents are read through the holding
* sources, so the figure is the noise of the charge that the pair integrates.
vlatp latp 0 dc {vcm} ac 1
vlatn latn 0 dc {vcm}
xlat_eval avdd 0 latp latn avdd eval_out arran_latch
vhold_sp xlat_eval.sp 0 dc {vdd}
vhold_sn xlat_eval.sn 0 dc {vdd}
vhold_x1 xlat_eval.x1 0 dc {vdd-x_drop}
vhold_x2 xlat_eval.x2 0 dc {vdd-x_drop}
hsense_x1 sense_x1 0 vhold_x1 1k
hsense_x2 sense_x2 0 vhold_x2 1k

* latch alone with a strobe, to time its integration
vstrobe strobe_src 0 pulse(0 {vdd} 1n 0.5n 0.5n 10n 20n)
rstrobe strobe_src strobe 100
xlat_time avdd 0 latp latn strobe time_out arran_latch

* KLU gives wrong .noise results, so the sparse solver is chosen
.options sparse
.csparam handover_drop={handover_drop}
.control
set num_threads=1
echo "noise: a schematic estimate from .noise on the bias, preamp and latch schematics"

* preamp headroom at the operating point
op
let outcm_v = (v(outp) + v(outn))/2
let pair_vds_v = outcm_v - v(xpre.tail)
echo "preamp_outcm_v = $&outcm_v"
echo "preamp_pair_vds_v = $&pair_vds_v"

* latch inputs to the preamp's output common mode
alter @vlatp[dc] = outcm_v
alter @vlatn[dc] = outcm_v

* low-frequency gain from the top plate to the preamp output
ac dec 10 1k 10g
let gain = mag(v(outp) - v(outn))
meas ac gain_dc find gain at=10k
meas ac f3db_hz when gain=$&gain_dc*0.7071 fall=1
echo "preamp_gain = $&gain_dc"
set gain_low = "$&gain_dc"

* preamp output noise over its whole band, referred to the input by its gain
* onoise_total is already rms unless sqrnoise is set
noise v(outp,outn) vtop dec 20 1k 10g
let vn_preamp_mv_rms = onoise_total/$gain_low*1e3
echo "vn_preamp_mv_rms = $&vn_preamp_mv_rms"
set vn_preamp = "$&vn_preamp_mv_rms"

* integration time: strobe edge until sp and sn are handover_drop below AVDD
tran 5p 6n
let sense_cm = (v(xlat_time.sp) + v(xlat_time.sn))/2
let vsup = v(avdd)[0]
let handover = vsup - handover_drop
let vhalf = vsup/2
meas tran t_strobe when v(strobe)=$&vhalf rise=1
meas tran t_handover when sense_cm=$&handover fall=1
let latch_int_ps = (t_handover - t_strobe)*1e12
echo "latch_int_ps = $&latch_int_ps"
let fmax = 1/(2*(t_handover - t_strobe))
set fmax = "$&fmax"

* The latch integrates its input pair's noise current for latch_int_ps before the PMOS
* cross pair takes over, and a window of length T has a noise bandwidth of 1/(2T).
noise v(sense_x1, sense_x2) vlatp dec 20 1k $fmax
let vn_latch_mv_rms = inoise_total/$gain_low*1e3
echo "vn_latch_mv_rms = $&vn_latch_mv_rms"

* both parts at the comparator input
let vn_mv_rms = sqrt($vn_preamp^2 + vn_latch_mv_rms^2)
echo "vn_mv_rms = $&vn_mv_rms (a schematic estimate from .noise)"
.endc
.end
