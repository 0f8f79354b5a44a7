* a device line with three nodes
.subckt broken A B VSS
XN1 A B VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends
