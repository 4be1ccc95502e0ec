* Controller output inverter
.subckt arran_outinv a y dvdd dvss
* drive strength of a small standard-cell output
xp y a dvdd dvdd sg13_lv_pmos w=1.12u l=0.13u
xn y a dvss dvss sg13_lv_nmos w=0.74u l=0.13u
.ends arran_outinv
