* one PMOS at the top level
Xp d g s b sg13_lv_pmos w=1u l=0.13u
