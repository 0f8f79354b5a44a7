* a device of no copies
.subckt broken A B VSS
XN1 A B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=0
.ends
