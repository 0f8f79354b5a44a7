* paper_caps, one value given by a parameter
.subckt paper_caps A Q VDD VSS
X0 Q A VSS VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
Cw0 A Q 1.5e-16
Cw1 Q VSS {cq}
cw2 A VDD 1e-16
.ends paper_caps
