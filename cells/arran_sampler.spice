* Arran sampler
.subckt arran_sampler avdd avss vin vcm top p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pt
+ top_on top_on_b samp samp_b

* top-plate switch to VCM
* At 0.65 V the PMOS does most of the work at ss. 8 um keeps R_on near 2.5 kohm, so the
* array settles in a few tens of ns, and its injection on top does not depend on VIN.
xtop_n top top_on vcm avss sg13_lv_nmos w=2u l=0.13u
xtop_p top top_on_b vcm avdd sg13_lv_pmos w=8u l=0.13u ng=4

* injection trim, one CDAC unit from the NMOS gate onto top
* As top_on falls it takes back the charge that the PMOS, turning off first, leaves on top. The
* converter's offset moves from -1 to -2 LSB to 0 LSB at all three corners.
* 1.14 x 1.15 um like the CDAC unit, because a 1.14 um square (1.2996 um^2) is under the
* 1.30 um^2 that the kit's rule MIM.f asks of each MIM.
xtop_c top top_on cap_cmim w=1.14u l=1.15u

* VIN gates, width proportional to the plate down to the minimum
* Both devices are weak near VIN = 0.55 V at ss, 0 C. MSB NMOS 40 um and PMOS 56 um hold
* R_TG under about 1.4 kohm there, so the (1 kohm + R_TG) x C spread stays under 2 ns.
xs9_n p9 samp vin avss sg13_lv_nmos w=40u l=0.13u ng=20
xs9_p p9 samp_b vin avdd sg13_lv_pmos w=56u l=0.13u ng=28
xs8_n p8 samp vin avss sg13_lv_nmos w=20u l=0.13u ng=10
xs8_p p8 samp_b vin avdd sg13_lv_pmos w=28u l=0.13u ng=14
xs7_n p7 samp vin avss sg13_lv_nmos w=10u l=0.13u ng=5
xs7_p p7 samp_b vin avdd sg13_lv_pmos w=14u l=0.13u ng=7
xs6_n p6 samp vin avss sg13_lv_nmos w=5u l=0.13u ng=3
xs6_p p6 samp_b vin avdd sg13_lv_pmos w=7u l=0.13u ng=4
xs5_n p5 samp vin avss sg13_lv_nmos w=2.5u l=0.13u ng=2
xs5_p p5 samp_b vin avdd sg13_lv_pmos w=3.5u l=0.13u ng=2
xs4_n p4 samp vin avss sg13_lv_nmos w=1.25u l=0.13u
xs4_p p4 samp_b vin avdd sg13_lv_pmos w=1.75u l=0.13u
xs3_n p3 samp vin avss sg13_lv_nmos w=0.62u l=0.13u
xs3_p p3 samp_b vin avdd sg13_lv_pmos w=0.88u l=0.13u
xs2_n p2 samp vin avss sg13_lv_nmos w=0.31u l=0.13u
xs2_p p2 samp_b vin avdd sg13_lv_pmos w=0.44u l=0.13u
xs1_n p1 samp vin avss sg13_lv_nmos w=0.16u l=0.13u
xs1_p p1 samp_b vin avdd sg13_lv_pmos w=0.22u l=0.13u
xs0_n p0 samp vin avss sg13_lv_nmos w=0.15u l=0.13u
xs0_p p0 samp_b vin avdd sg13_lv_pmos w=0.15u l=0.13u
xst_n pt samp vin avss sg13_lv_nmos w=0.15u l=0.13u
xst_p pt samp_b vin avdd sg13_lv_pmos w=0.15u l=0.13u
.ends arran_sampler
