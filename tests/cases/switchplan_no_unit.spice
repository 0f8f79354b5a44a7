* a width in metres, where the reader takes um only
.subckt broken A B VSS
XN1 A B VSS VSS sg13_hv_nmos w=1e-6 l=0.45u ng=1 m=1
.ends
