* one thick-oxide PMOS at the top level
Xp d g s b sg13_hv_pmos w=1u l=0.4u
