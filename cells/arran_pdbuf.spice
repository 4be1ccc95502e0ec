* Arran power-down buffer
.subckt arran_pdbuf avdd avss pd pd_a pd_b

* first stage drives pd_b (20 fF of wire and the comparator gates, estimated)
* pd_b is low in PD: PMOS pair off
xb_p1 b_m pd avdd avdd sg13_lv_pmos w=1u l=0.13u
xb_p2 pd_b pd b_m avdd sg13_lv_pmos w=1u l=0.13u
xb_n pd_b pd avss avss sg13_lv_nmos w=0.5u l=0.13u

* second stage drives pd_a (30 fF of wire and about 50 fF of gates, estimated)
* pd_a is high in PD: NMOS pair off
xa_p pd_a pd_b avdd avdd sg13_lv_pmos w=1.5u l=0.13u
xa_n1 pd_a pd_b a_m avss sg13_lv_nmos w=1u l=0.13u
xa_n2 a_m pd_b avss avss sg13_lv_nmos w=1u l=0.13u
.ends arran_pdbuf
