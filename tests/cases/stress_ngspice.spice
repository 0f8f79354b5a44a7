* stress check against ngspice, every node held by a source
.lib cornerMOSlv.lib mos_tt
.lib cornerDIO.lib dio_tt

.subckt inner g vbn vss
Xn dn g vss vbn sg13_lv_nmos w=0.5u l=0.13u
Vdn dn vss 0.3
.ends

.subckt outer g vbn
X2 g vbn 0 inner
.ends

Vg g 0 1.2
Vbn vbn 0 -0.4
Vdd vdd 0 1.2
Vgp gp 0 0.1
Vdp dp 0 0.5
Vbp vbp 0 1.5
X1 g vbn outer
Xp dp gp vdd vbp sg13_lv_pmos w=1u l=0.13u
Xbox vbn vbp 0 isolbox

.control
set num_threads=1
set rndseed=1
set filetype=binary
op
write stress.raw
quit
.endc
.end
