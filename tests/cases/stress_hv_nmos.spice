* one thick-oxide NMOS at the top level
Xn d g s b sg13_hv_nmos w=1u l=0.45u
