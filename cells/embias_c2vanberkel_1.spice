* van Berkel C-element, Q = AB + Q(A + B): two crossed series stacks bridged by a Q-gated device, X1 output inverter
.subckt embias_c2vanberkel_1 A B Q VDD VSS VBN VBP
XMN1 nQ A y1 VBN sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN2 y1 B VSS VBN sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN3 nQ B y2 VBN sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN4 y2 A VSS VBN sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN5 y1 Q y2 VBN sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP1 nQ A w1 VBP sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
XMP2 w1 B VDD VBP sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
XMP3 nQ B w2 VBP sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
XMP4 w2 A VDD VBP sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
XMP5 w1 Q w2 VBP sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN6 Q nQ VSS VBN sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP6 Q nQ VDD VBP sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
