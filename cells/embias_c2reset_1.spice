* Resettable weak-feedback C-element, Q = RN(AB + Q(A + B)): the keeper slice with RN in series at the foot of the NMOS stack and in parallel with the PMOS stack
.subckt embias_c2reset_1 A B RN Q VDD VSS VBN VBP
XMN1 nQ A x VBN sg13_lv_nmos w=0.87u l=0.13u ng=1 m=1
XMN2 x B y VBN sg13_lv_nmos w=0.87u l=0.13u ng=1 m=1
XMN3 y RN VSS VBN sg13_lv_nmos w=0.87u l=0.13u ng=1 m=1
XMP1 nQ A xp VBP sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
XMP2 xp B VDD VBP sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
XMP3 nQ RN VDD VBP sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMNK nQ Q VSS VBN sg13_lv_nmos w=0.15u l=0.6u ng=1 m=1
XMPK nQ Q VDD VBP sg13_lv_pmos w=0.15u l=0.6u ng=1 m=1
XMN6 Q nQ VSS VBN sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
XMP6 Q nQ VDD VBP sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
