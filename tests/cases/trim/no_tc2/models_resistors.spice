.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub
.model resbody r tc1 = -2e-3 tnom = 25
.ends
