* Arran bottom-plate switch
.subckt arran_bitswitch avdd avss vref plate bit en pd params: scale=1

* switch widths in um, proportional to the plate's unit count
* MSB PMOS 8 um lets the plate settle to 1/4 LSB well inside 15.6 ns at ss, 0 C
.param wp_sw = {max(0.15, floor(8.0*scale/512*100+0.5)/100)}
* MSB NMOS 2 um sees the full VGS and still settles faster than the PMOS
.param wn_sw = {max(0.15, floor(2.0*scale/512*100+0.5)/100)}
* fingers of at most 2 um
.param ng_p = {max(1, floor(wp_sw/2+0.999))}
.param ng_n = {max(1, floor(wn_sw/2+0.999))}

* switches, PMOS well on always-on avdd
xsp plate gate_p vref avdd sg13_lv_pmos w={wp_sw*1u} l=0.13u ng={ng_p}
xsn plate gate_n avss avss sg13_lv_nmos w={wn_sw*1u} l=0.13u ng={ng_n}

* input inverters, minimum size and stacked on the side that is off in PD
* en = 0 in PD leaves en_b high: the NMOS pair is off
xien_p en_b en avdd avdd sg13_lv_pmos w=0.3u l=0.13u
xien_n1 en_b en en_m avss sg13_lv_nmos w=0.3u l=0.13u
xien_n2 en_m en avss avss sg13_lv_nmos w=0.3u l=0.13u
* pd = 1 leaves pd_b low: the PMOS pair is off
xipd_p1 pd_m pd avdd avdd sg13_lv_pmos w=0.3u l=0.13u
xipd_p2 pd_b pd pd_m avdd sg13_lv_pmos w=0.3u l=0.13u
xipd_n pd_b pd avss avss sg13_lv_nmos w=0.15u l=0.13u

* NMOS gate: NOR of en_b, pd, bit and "PMOS on"
* The PMOS stack is off in PD, so it can be wide for a fast rise at the MSB. The NMOS
* turn the 2 um switch off and stay small.
xnor_p1 nor_1 en_b avdd avdd sg13_lv_pmos w=1u l=0.13u
xnor_p2 nor_2 pd nor_1 avdd sg13_lv_pmos w=1u l=0.13u
xnor_p3 nor_3 bit nor_2 avdd sg13_lv_pmos w=1u l=0.13u
xnor_p4 gate_n p_on nor_3 avdd sg13_lv_pmos w=1u l=0.13u
xnor_n1 gate_n en_b avss avss sg13_lv_nmos w=0.3u l=0.13u
xnor_n2 gate_n pd avss avss sg13_lv_nmos w=0.3u l=0.13u
xnor_n3 gate_n bit avss avss sg13_lv_nmos w=0.3u l=0.13u
xnor_n4 gate_n p_on avss avss sg13_lv_nmos w=0.3u l=0.13u

* PMOS gate: NAND of en, pd_b, bit and "NMOS off"
* The 1 um NMOS stack pulls the 8 um MSB gate down fast. The PMOS only have
* to turn the switch off and stay small.
xnand_p1 gate_p en avdd avdd sg13_lv_pmos w=0.3u l=0.13u
xnand_p2 gate_p pd_b avdd avdd sg13_lv_pmos w=0.3u l=0.13u
xnand_p3 gate_p bit avdd avdd sg13_lv_pmos w=0.3u l=0.13u
xnand_p4 gate_p n_off avdd avdd sg13_lv_pmos w=0.3u l=0.13u
xnand_n1 gate_p n_off nand_1 avss sg13_lv_nmos w=1u l=0.13u
xnand_n2 nand_1 bit nand_2 avss sg13_lv_nmos w=1u l=0.13u
xnand_n3 nand_2 pd_b nand_3 avss sg13_lv_nmos w=1u l=0.13u
xnand_n4 nand_3 en avss avss sg13_lv_nmos w=1u l=0.13u

* break-before-make feedback from the switch gates, minimum size for one gate load
* gate_n is low in PD, so n_off is high and its NMOS pair is off
xfbn_p n_off gate_n avdd avdd sg13_lv_pmos w=0.3u l=0.13u
xfbn_n1 n_off gate_n fbn_m avss sg13_lv_nmos w=0.3u l=0.13u
xfbn_n2 fbn_m gate_n avss avss sg13_lv_nmos w=0.3u l=0.13u
* gate_p is high in PD, so p_on is low and its PMOS pair is off
xfbp_p1 fbp_m gate_p avdd avdd sg13_lv_pmos w=0.3u l=0.13u
xfbp_p2 p_on gate_p fbp_m avdd sg13_lv_pmos w=0.3u l=0.13u
xfbp_n p_on gate_p avss avss sg13_lv_nmos w=0.15u l=0.13u
.ends arran_bitswitch
