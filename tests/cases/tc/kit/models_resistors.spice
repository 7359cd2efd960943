* resistor card of the same form as the kit's, with round numbers for the tests
.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
rbody t1 t2 resbody r = 1
.model resbody r tc1 = {-1.0e-3-1e-6*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2e-6 tnom = 25
.model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
