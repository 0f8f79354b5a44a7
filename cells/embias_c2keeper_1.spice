* Weak-feedback C-element (Martin), Q = AB + Q(A + B): series stacks with a long-channel keeper inverter, X1 output inverter
.subckt embias_c2keeper_1 A B Q VDD VSS VBN VBP
XMN1 nQ A x VBN sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1
XMN2 x B VSS VBN sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1
XMP1 nQ A xp VBP sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
XMP2 xp B VDD VBP sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
XMNK nQ Q VSS VBN sg13_lv_nmos w=0.15u l=0.6u ng=1 m=1
XMPK nQ Q VDD VBP sg13_lv_pmos w=0.15u l=0.6u ng=1 m=1
XMN6 Q nQ VSS VBN sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
XMP6 Q nQ VDD VBP sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
