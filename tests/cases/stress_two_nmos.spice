* two NMOS devices on nodes of their own
X1 d1 g1 s1 b1 sg13_lv_nmos w=1u l=0.13u
X2 d2 g2 s2 b2 sg13_lv_nmos w=1u l=0.13u
