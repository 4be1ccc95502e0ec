* Arran comparator noise
.include ../cells/arran_comparator.spice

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

* KLU gives wrong .noise results, so the sparse solver is chosen
.options sparse
.control
set num_threads=1
echo "noise: an estimate from .noise, preamp with the latch as load"

* preamp headroom at the operating point
op
let outcm_v = (v(outp) + v(outn))/2
let pair_vds_v = outcm_v - v(xpre.tail)
echo "preamp_outcm_v = $&outcm_v"
echo "preamp_pair_vds_v = $&pair_vds_v"

* low-frequency gain from the top plate to the preamp output
ac dec 10 1k 10g
let gain = mag(v(outp) - v(outn))
meas ac gain_dc find gain at=10k
meas ac f3db_hz when gain=$&gain_dc*0.7071 fall=1
echo "preamp_gain = $&gain_dc"
set gain_low = "$&gain_dc"

* output noise over the whole preamp band, referred to the input by its gain
noise v(outp,outn) vtop dec 20 1k 10g
setplot noise2
* onoise_total is already rms unless sqrnoise is set
let vn_mv_rms = onoise_total/$gain_low*1e3
echo "vn_mv_rms = $&vn_mv_rms (an estimate from .noise)"
.endc
.end
