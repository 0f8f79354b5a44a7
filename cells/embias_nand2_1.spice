* Two-input NAND, Y = !(A B), with the widths of sg13g2_nand2_1 and A next to the output
.subckt embias_nand2_1 A B Y VDD VSS VBN VBP
XMNA Y A x VBN sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMNB x B VSS VBN sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMPA Y A VDD VBP sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMPB Y B VDD VBP sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
