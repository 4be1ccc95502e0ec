* Arran StrongARM latch
.subckt arran_latch avdd avss inp inn clk out

* clocked tail, a stack of two so power-down with clk low has two off devices
xt1 tl clk tm avss sg13_lv_nmos w=4u l=0.13u
xt2 tm clk avss avss sg13_lv_nmos w=4u l=0.13u

* input pair, 0.6 um^2 each for offset referred through the preamp
xi1 x1 inp tl avss sg13_lv_nmos w=2u l=0.3u
xi2 x2 inn tl avss sg13_lv_nmos w=2u l=0.3u

* cross-coupled pair; sp falls when inp is above inn
xc1 sp sn x1 avss sg13_lv_nmos w=1u l=0.13u
xc2 sn sp x2 avss sg13_lv_nmos w=1u l=0.13u
xc3 sp sn avdd avdd sg13_lv_pmos w=1u l=0.13u
xc4 sn sp avdd avdd sg13_lv_pmos w=1u l=0.13u

* reset while clk is low
xr1 sp clk avdd avdd sg13_lv_pmos w=0.5u l=0.13u
xr2 sn clk avdd avdd sg13_lv_pmos w=0.5u l=0.13u
xr3 x1 clk avdd avdd sg13_lv_pmos w=0.5u l=0.13u
xr4 x2 clk avdd avdd sg13_lv_pmos w=0.5u l=0.13u

* SR latch of NAND gates; q rises when sp falls
xq_p1 q sp avdd avdd sg13_lv_pmos w=0.3u l=0.13u
xq_p2 q qb avdd avdd sg13_lv_pmos w=0.3u l=0.13u
xq_n1 q sp qm avss sg13_lv_nmos w=0.3u l=0.13u
xq_n2 qm qb avss avss sg13_lv_nmos w=0.3u l=0.13u
xqb_p1 qb sn avdd avdd sg13_lv_pmos w=0.3u l=0.13u
xqb_p2 qb q avdd avdd sg13_lv_pmos w=0.3u l=0.13u
xqb_n1 qb sn qbm avss sg13_lv_nmos w=0.3u l=0.13u
xqb_n2 qbm q avss avss sg13_lv_nmos w=0.3u l=0.13u

* output inverter on qb, and its twin on q so both sides see the same load
xo_p out qb avdd avdd sg13_lv_pmos w=1u l=0.13u
xo_n out qb avss avss sg13_lv_nmos w=0.5u l=0.13u
xd_p qd q avdd avdd sg13_lv_pmos w=1u l=0.13u
xd_n qd q avss avss sg13_lv_nmos w=0.5u l=0.13u
.ends arran_latch
