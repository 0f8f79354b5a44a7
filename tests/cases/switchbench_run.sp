* run at tt
.lib cornerMOSlv.lib mos_tt
.include cells.spice
.param sleep_level=0
Vvdd vdd 0 {vdd}
Vvrbn vrbn 0 {vrbn}
Vvrbp vrbp 0 {vrbp}
Vsleep sleep 0 dc {sleep_level*vdd} pwl(0 0 5n 0 5.1n {vdd} 300n {vdd} 300.1n 0)
Xswitch sleep vbn vbp vdd 0 vrbn vrbp embias_biasswitch
Xload 0 0 0 vbn sg13_lv_nmos w=1u l=0.13u m=64
Xwell_0 vbn vbp dpwdnw aw=1.51219e-10 pw=0.00017254
Xtub_0 vbp 0 ddnwpsub ab=3.52236e-09 pb=0.00025536
.control
set filetype=binary
op
write switch_active.raw
.endc
