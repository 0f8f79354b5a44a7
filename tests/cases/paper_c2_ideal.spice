* paper_c2_ideal, switch-level C-element
.subckt paper_c2_ideal A B Q VDD VSS VBN VBP
.model paper_switch sw vt=0.6 vh=0.01 ron=1k roff=1e12
Bm m VSS V = ((v(A) > 0.6) && (v(B) > 0.6)) || ((v(Q) > 0.6) && ((v(A) > 0.6) || (v(B) > 0.6))) ? 1.2 : 0
Sup VDD Q m VSS paper_switch
Sdown Q VSS VDD m paper_switch
Cq Q VSS 5f
* inner node that VDD charges on every falling Q
Sinner_up VDD n VDD m paper_switch
Sinner_down n VSS m VSS paper_switch
Cn n VSS 3f
.ends paper_c2_ideal
