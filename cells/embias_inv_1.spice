* Inverter, Y = !A, with the widths of sg13g2_inv_1
.subckt embias_inv_1 A Y VDD VSS VBN VBP
XMN Y A VSS VBN sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP Y A VDD VBP sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
