* two devices of one name
.subckt twice A B VSS
XN1 A B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XN1 B A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends
