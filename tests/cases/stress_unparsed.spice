* an antenna diode, a junction that the stress check does not judge
Xn d g s b sg13_lv_nmos w=1u l=0.13u
D1 g 0 dantenna
