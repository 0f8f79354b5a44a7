* Sutherland pull-up/pull-down C-element, Q = AB + Q(A + B), X1 output inverter
.subckt embias_c2sutherland_1 A B Q VDD VSS VBN VBP
XMN1 x A VSS VBN sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1
XMN2 nQ B x VBN sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1
XMN3 nQ Q z VBN sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
XMN4 z A VSS VBN sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
XMN5 z B VSS VBN sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
XMP1 xp A VDD VBP sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP2 nQ B xp VBP sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP3 nQ Q zp VBP sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMP4 zp A VDD VBP sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMP5 zp B VDD VBP sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMN6 Q nQ VSS VBN sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP6 Q nQ VDD VBP sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
