* Arran comparator preamplifier
.subckt arran_preamp avdd avss inp inn outp outn nbias

* input pair, 24 um^2 each for offset, wide for weak inversion
* outp rises when inp is above inn
xm1 outn inp tail avss sg13_lv_nmos w=48u l=0.5u ng=8
xm2 outp inn tail avss sg13_lv_nmos w=48u l=0.5u ng=8

* loads, about 15 kohm: 0.6 V output CM at 1.08 V and 100 C
xr1 avdd outn avss rppd w=1u l=60u b=0
xr2 avdd outp avss rppd w=1u l=60u b=0

* tail, six bias units stacked like the bias side
* the stack keeps two off devices in series when nbias is grounded in power-down
xt1 tail nbias tm avss sg13_lv_nmos w=48u l=0.13u ng=12
xt2 tm nbias avss avss sg13_lv_nmos w=48u l=0.13u ng=12
.ends arran_preamp
