* an instance of a subcircuit that no file defines
Xn d g s b sg13_lv_nmos w=1u l=0.13u
X1 g d nosuchcell
