* test card with known coefficients, written by tests/cases/make_trim_cases.py
.subckt sky130_fd_pr__res_generic_po r0 r1 sub
.model resbody r tc1 = 5e-3 tc2 = 0 tnom = 25
.ends
.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
rbody r0 r1 resbody r = {1000}
.model resbody r tc1 = {-1.0e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 1e-6 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
