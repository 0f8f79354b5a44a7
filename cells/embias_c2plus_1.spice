* Asymmetric C-element, Q = A(B + Q): nQ = !(A(B + Q)) in complementary form with Q fed back, X1 output inverter
.subckt embias_c2plus_1 A B Q VDD VSS VBN VBP
XMN1 x A VSS VBN sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1
XMN2 nQ B x VBN sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1
XMN3 nQ Q x VBN sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
XMP1 nQ A VDD VBP sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP2 w B VDD VBP sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMP3 nQ Q w VBP sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMN6 Q nQ VSS VBN sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP6 Q nQ VDD VBP sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
