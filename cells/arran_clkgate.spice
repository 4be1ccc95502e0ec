* Arran strobe gate
.subckt arran_clkgate avdd avss clk strobe_en pd strobe

* local pd inverse, minimum size, PMOS pair off in PD
xpb_p1 pb_m pd avdd avdd sg13_lv_pmos w=0.3u l=0.13u
xpb_p2 pd_n pd pb_m avdd sg13_lv_pmos w=0.3u l=0.13u
xpb_n pd_n pd avss avss sg13_lv_nmos w=0.15u l=0.13u

* NAND of clk, strobe_en and pd_n, sized for the 7 um strobe driver (0.6 ns clk to strobe at ss, 0 C)
* pd_n sits next to the output and clk next to avss: in PD the output stays high and
* clk only swings the bottom node, which draws nothing from avdd.
xna_p1 strobe_n clk avdd avdd sg13_lv_pmos w=0.6u l=0.13u
xna_p2 strobe_n strobe_en avdd avdd sg13_lv_pmos w=0.6u l=0.13u
xna_p3 strobe_n pd_n avdd avdd sg13_lv_pmos w=0.6u l=0.13u
xna_n1 strobe_n pd_n na_1 avss sg13_lv_nmos w=1u l=0.13u
xna_n2 na_1 strobe_en na_2 avss sg13_lv_nmos w=1u l=0.13u
xna_n3 na_2 clk avss avss sg13_lv_nmos w=1u l=0.13u

* strobe driver for the latch clock, about 50 fF plus 15 fF of wire (estimated)
* strobe is low in PD: PMOS pair off
xst_p1 st_m strobe_n avdd avdd sg13_lv_pmos w=3u l=0.13u ng=2
xst_p2 strobe strobe_n st_m avdd sg13_lv_pmos w=3u l=0.13u ng=2
xst_n strobe strobe_n avss avss sg13_lv_nmos w=1u l=0.13u
.ends arran_clkgate
