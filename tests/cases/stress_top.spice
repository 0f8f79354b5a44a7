* two leaves in a pair, the leaf defined in a file of its own
.include stress_leaf.spice
.lib cornerMOSlv.lib mos_tt
.param supply=1.2
Vdd vdd 0 {supply}
X1 in out vdd 0 vbn vbp
+ pair                     $ both leaves
Cload out 0 1f

.subckt pair in out vdd vss vbn vbp
X2 in mid vdd vss vbn vbp leaf ; the first leaf
X3 mid out vdd vss vbn vbp leaf
.ends pair

.control
set num_threads=1
op
write stress.raw
.endc
.end
Xlater a b c d sg13_lv_nmos
