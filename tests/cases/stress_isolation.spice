* one NMOS and each of the kit's isolation diodes
Xn d g s b sg13_lv_nmos w=1u l=0.13u
Xwell iso nw dpwdnw
Xtub nwt sub ddnwpsub
Xbox isob nwb subb isolbox
