* test header
.param corner_factor=1
.include parameters_res_high.spice
