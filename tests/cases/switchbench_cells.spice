* The cells of bench switch
.subckt embias_biasswitch SLEEP VBN VBP VDD VSS VRBN VRBP
Xp VDD VDD VDD VBP sg13_lv_pmos w=1u l=0.13u
.ends
