* Arran comparator core
.subckt arran_comparator avdd avss inp inn clk pd pd_b out
xbias avdd avss pd pd_b nbias arran_bias
xpre avdd avss inp inn outp outn nbias arran_preamp
xlat avdd avss outp outn clk out arran_latch
.ends arran_comparator
