* one NMOS at the top level
Xn d g s b sg13_lv_nmos w=1u l=0.13u
