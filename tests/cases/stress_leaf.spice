* inverter whose NMOS is split in two on an inner node
.SUBCKT leaf A Y VDD VSS VBN VBP params: size=1
Xn Y A inner VBN sg13_lv_nmos w = 0.5u l=0.13u
Mm inner A VSS VBN sg13_lv_nmos w={size * 0.5u} l=0.13u
* a comment between the lines of one device
Xp Y A VDD VBP sg13_lv_pmos w=1u
+ l=0.13u
.ENDS
