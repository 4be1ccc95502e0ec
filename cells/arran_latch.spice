* Arran StrongARM latch
.subckt arran_latch avdd avss inp inn clk out

* clocked tail, a stack of two so power-down with clk low has two off devices
* wide so the pair still discharges x1 and x2 within 0.5 ns at ss_cold
xt1 tl clk tm avss sg13_lv_nmos w=4u l=0.13u
xt2 tm clk avss avss sg13_lv_nmos w=4u l=0.13u

* input pair, 0.6 um^2 each for offset referred through the preamp
xi1 x1 inp tl avss sg13_lv_nmos w=2u l=0.3u
xi2 x2 inn tl avss sg13_lv_nmos w=2u l=0.3u

* cross-coupled pair; sp falls when inp is above inn
* half the input pair's width, so the input pair sets the offset
xc1 sp sn x1 avss sg13_lv_nmos w=1u l=0.13u
xc2 sn sp x2 avss sg13_lv_nmos w=1u l=0.13u
xc3 sp sn avdd avdd sg13_lv_pmos w=1u l=0.13u
xc4 sn sp avdd avdd sg13_lv_pmos w=1u l=0.13u

* reset while clk is low, small: half a clock period restores every node
xr1 sp clk avdd avdd sg13_lv_pmos w=0.5u l=0.13u
xr2 sn clk avdd avdd sg13_lv_pmos w=0.5u l=0.13u
xr3 x1 clk avdd avdd sg13_lv_pmos w=0.5u l=0.13u
xr4 x2 clk avdd avdd sg13_lv_pmos w=0.5u l=0.13u

* buffer sp and sn, so the latch below never loads them unequally
* minimum size, to keep the load on sp and sn small
* a NAND latch loaded them by its held state and repeated the last decision
xbs_p set sp avdd avdd sg13_lv_pmos w=0.3u l=0.13u
xbs_n set sp avss avss sg13_lv_nmos w=0.15u l=0.13u
xbr_p rst sn avdd avdd sg13_lv_pmos w=0.3u l=0.13u
xbr_n rst sn avss avss sg13_lv_nmos w=0.15u l=0.13u

* SR latch of NOR gates; q rises with set
* stacked PMOS twice the NMOS width to balance the NOR thresholds
xq_p1 qp rst avdd avdd sg13_lv_pmos w=0.6u l=0.13u
xq_p2 q qb qp avdd sg13_lv_pmos w=0.6u l=0.13u
xq_n1 q rst avss avss sg13_lv_nmos w=0.15u l=0.13u
* Twice the width of its twin: a symmetric latch comes out of the operating point
* balanced at mid-rail and draws about 100 uA in power-down until a strobe arrives.
xq_n2 q qb avss avss sg13_lv_nmos w=0.3u l=0.13u
xqb_p1 qbp set avdd avdd sg13_lv_pmos w=0.6u l=0.13u
xqb_p2 qb q qbp avdd sg13_lv_pmos w=0.6u l=0.13u
xqb_n1 qb set avss avss sg13_lv_nmos w=0.15u l=0.13u
xqb_n2 qb q avss avss sg13_lv_nmos w=0.15u l=0.13u

* output inverter on qb, and its twin on q so both sides see the same load
* sized for the controller's input and about 10 fF of wire
xo_p out qb avdd avdd sg13_lv_pmos w=1u l=0.13u
xo_n out qb avss avss sg13_lv_nmos w=0.5u l=0.13u
xd_p qd q avdd avdd sg13_lv_pmos w=1u l=0.13u
xd_n qd q avss avss sg13_lv_nmos w=0.5u l=0.13u
.ends arran_latch
