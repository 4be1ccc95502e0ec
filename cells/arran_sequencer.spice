* Arran hold sequencer
.subckt arran_sequencer avdd avss hold pd top_on top_on_b samp samp_b en

* hold inverse, minimum size for two gate loads
xhb_p hold_b hold avdd avdd sg13_lv_pmos w=0.3u l=0.13u
xhb_n hold_b hold avss avss sg13_lv_nmos w=0.15u l=0.13u

* sense en for the top and VIN gates
* The bit switch gates lag en by two gates of their own, so the top and VIN gates wait for
* a slow copy of en. A weak pull-up makes en_slow_b rise only once en is close to 0 V.
xes_p en_slow_b en avdd avdd sg13_lv_pmos w=0.15u l=0.26u
xes_n1 en_slow_b en es_m avss sg13_lv_nmos w=0.5u l=0.13u
xes_n2 es_m en avss avss sg13_lv_nmos w=0.5u l=0.13u
xesb_p1 esb_m en_slow_b avdd avdd sg13_lv_pmos w=0.3u l=0.13u
xesb_p2 en_slow en_slow_b esb_m avdd sg13_lv_pmos w=0.3u l=0.13u
xesb_n en_slow en_slow_b avss avss sg13_lv_nmos w=0.3u l=0.13u

* top switch request: no hold, no pd, en already low
* Feedback inputs get a wide NMOS against the weak PMOS stack, which pulls the switching
* threshold down so that the next phase waits until the previous gate is nearly at 0 V.
xtp_p1 tp_1 hold avdd avdd sg13_lv_pmos w=0.3u l=0.13u
xtp_p2 tp_2 pd tp_1 avdd sg13_lv_pmos w=0.3u l=0.13u
xtp_p3 top_pre en_slow tp_2 avdd sg13_lv_pmos w=0.3u l=0.13u
xtp_n1 top_pre hold avss avss sg13_lv_nmos w=0.15u l=0.13u
xtp_n2 top_pre pd avss avss sg13_lv_nmos w=0.15u l=0.13u
xtp_n3 top_pre en_slow avss avss sg13_lv_nmos w=1u l=0.13u

* top switch drivers for 2 um and 8 um gates (about 5 fF and 15 fF, estimated)
* top_on is made from top_on_b, so it is always the later edge and the VIN gates wait for it.
* top_on_b is high in PD: its NMOS pair is off
xtb_p top_on_b top_pre avdd avdd sg13_lv_pmos w=0.6u l=0.13u
xtb_n1 top_on_b top_pre tb_m avss sg13_lv_nmos w=0.3u l=0.13u
xtb_n2 tb_m top_pre avss avss sg13_lv_nmos w=0.3u l=0.13u
* top_on is low in PD: its PMOS pair is off
xto_p1 to_m top_on_b avdd avdd sg13_lv_pmos w=0.6u l=0.13u
xto_p2 top_on top_on_b to_m avdd sg13_lv_pmos w=0.6u l=0.13u
xto_n top_on top_on_b avss avss sg13_lv_nmos w=0.3u l=0.13u

* top switch off during hold, minimum size apart from the feedback NMOS
xtx_p1 tx_1 hold_b avdd avdd sg13_lv_pmos w=0.3u l=0.13u
xtx_p2 top_off top_on tx_1 avdd sg13_lv_pmos w=0.3u l=0.13u
xtx_n1 top_off hold_b avss avss sg13_lv_nmos w=0.15u l=0.13u
xtx_n2 top_off top_on avss avss sg13_lv_nmos w=1u l=0.13u

* VIN gate request: no pd, en low, and not (hold with the top switch off)
* Sized as the top switch request, its load is the samp_b driver (about 4 um of gate).
xsp_p1 sp_1 pd avdd avdd sg13_lv_pmos w=0.3u l=0.13u
xsp_p2 sp_2 en_slow sp_1 avdd sg13_lv_pmos w=0.3u l=0.13u
xsp_p3 samp_pre top_off sp_2 avdd sg13_lv_pmos w=0.3u l=0.13u
xsp_n1 samp_pre pd avss avss sg13_lv_nmos w=0.15u l=0.13u
xsp_n2 samp_pre en_slow avss avss sg13_lv_nmos w=1u l=0.13u
xsp_n3 samp_pre top_off avss avss sg13_lv_nmos w=0.15u l=0.13u

* VIN gate drivers for 11 TGs (about 40 fF on samp_b, 25 fF on samp, estimated)
* samp_b is high in PD: NMOS pair off
xsb_p samp_b samp_pre avdd avdd sg13_lv_pmos w=1.5u l=0.13u
xsb_n1 samp_b samp_pre sb_m avss sg13_lv_nmos w=0.8u l=0.13u
xsb_n2 sb_m samp_pre avss avss sg13_lv_nmos w=0.8u l=0.13u
* samp is low in PD: PMOS pair off
xsa_p1 sa_m samp_b avdd avdd sg13_lv_pmos w=1.5u l=0.13u
xsa_p2 samp samp_b sa_m avdd sg13_lv_pmos w=1.5u l=0.13u
xsa_n samp samp_b avss avss sg13_lv_nmos w=0.6u l=0.13u

* bit switch enable request: hold, no pd, samp already low, sized as the others
xep_p1 ep_1 hold_b avdd avdd sg13_lv_pmos w=0.3u l=0.13u
xep_p2 ep_2 pd ep_1 avdd sg13_lv_pmos w=0.3u l=0.13u
xep_p3 en_pre samp ep_2 avdd sg13_lv_pmos w=0.3u l=0.13u
xep_n1 en_pre hold_b avss avss sg13_lv_nmos w=0.15u l=0.13u
xep_n2 en_pre pd avss avss sg13_lv_nmos w=0.15u l=0.13u
xep_n3 en_pre samp avss avss sg13_lv_nmos w=1u l=0.13u

* enable drivers for 11 bit switches and 30 fF of wire (about 75 fF)
* en_b is high in PD: NMOS pair off
xeb_p en_b en_pre avdd avdd sg13_lv_pmos w=0.6u l=0.13u
xeb_n1 en_b en_pre eb_m avss sg13_lv_nmos w=0.4u l=0.13u
xeb_n2 eb_m en_pre avss avss sg13_lv_nmos w=0.4u l=0.13u
* en is low in PD: PMOS pair off
xen_p1 en_m en_b avdd avdd sg13_lv_pmos w=2u l=0.13u
xen_p2 en en_b en_m avdd sg13_lv_pmos w=2u l=0.13u
xen_n en en_b avss avss sg13_lv_nmos w=1.5u l=0.13u
.ends arran_sequencer
