* a subcircuit with no .ends
.subckt open A B VSS
XN1 A B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
