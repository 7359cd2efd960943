* test header
.param MC_PR_SWITCH=0
.param corner_factor=1
.include parameters_res_high.spice
.include no_tc2/models_resistors.spice
.temp 27
