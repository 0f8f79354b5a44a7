* an element that is not a device of the switch
.subckt other A B VSS
XN1 A B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
R1 A B 1k
.ends
