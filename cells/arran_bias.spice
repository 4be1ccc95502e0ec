* Arran comparator bias
.subckt arran_bias avdd avss pd pd_b nbias

* PMOS mirror, long for matching; leaks less than at minimum length
xp1 nbias pg avdd avdd sg13_lv_pmos w=4u l=1u
xp2 pg pg avdd avdd sg13_lv_pmos w=4u l=1u

* NMOS sides, each a stack of two so the preamp tail stack copies it
* Minimum length is used because longer sg13_lv NMOS have a lower threshold and leak
* about six times more with the gate grounded in power-down.
* unit side: W/L 8u/0.13u twice, wide for weak inversion
xn1a nbias nbias n1 avss sg13_lv_nmos w=8u l=0.13u ng=2
xn1b n1 nbias avss avss sg13_lv_nmos w=8u l=0.13u ng=2
* degenerated side: four units (K = 4)
xn2a pg nbias n2 avss sg13_lv_nmos w=32u l=0.13u ng=8
xn2b n2 nbias rs avss sg13_lv_nmos w=32u l=0.13u ng=8
* sets the current, about 7 uA a branch at tt
xrs rs avss avss rppd w=1u l=28u b=0

* start-up detector: vs is high while nbias is low
* weak long pull-up, off in power-down, so the detector pull-down wins once running
xsu_up vs pd avdd avdd sg13_lv_pmos w=0.15u l=4u
* pull-down copies the unit side, far stronger than the pull-up once running
xsu_dn vs nbias avss avss sg13_lv_nmos w=2u l=0.5u
* holds vs low in power-down, so the injector stays off; minimum size
xsu_pd vs pd avss avss sg13_lv_nmos w=0.3u l=0.13u

* start-up injector: pulls the PMOS gates down into nbias, small since any current starts the loop
xsu pg vs nbias avss sg13_lv_nmos w=0.5u l=0.13u

* power-down: PMOS gates to avdd, nbias to ground
* minimum length, so off-state leakage stays small in operation
xpd_p pg pd_b avdd avdd sg13_lv_pmos w=0.5u l=0.13u
xpd_n nbias pd avss avss sg13_lv_nmos w=0.5u l=0.13u
.ends arran_bias
