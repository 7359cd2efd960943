* thamax precision rectifier and envelope channel, top level
.include thamax_bias.sp
.include thamax_splitter.sp
.include thamax_core.sp
.include thamax_trim.sp
.include thamax_envelope.sp

.subckt thamax vdd vss in vcm ibias out env trim_dm6 trim_dm5 trim_dm4 trim_dm3 trim_dm2 trim_dm1 trim_dm0
+ trim_cm6 trim_cm5 trim_cm4 trim_cm3 trim_cm2 trim_cm1 trim_cm0 trim_env6 trim_env5 trim_env4 trim_env3 trim_env2 trim_env1 trim_env0
+ hold_a hold_b env_fast pd
xbias vdd vss ibias nbias ncas pbias pcas vclamp pdh pdn thamax_bias
xsplit vdd vss in vcm outp outn nbias ncas pbias pcas dmp dmn cmp cmn pdh pdn thamax_splitter
xcore vdd vss outp outn out out out nbias vclamp pcas holda_n holdb_n thamax_core
xtrim vdd vss vcm nbias pbias trim_dm6 trim_dm5 trim_dm4 trim_dm3 trim_dm2 trim_dm1 trim_dm0
+ trim_cm6 trim_cm5 trim_cm4 trim_cm3 trim_cm2 trim_cm1 trim_cm0 trim_env6 trim_env5 trim_env4 trim_env3 trim_env2 trim_env1 trim_env0
+ hold_a hold_b pd dmp dmn cmp cmn envp envn holda_n holdb_n pdh pdn thamax_trim
xenv vdd vss out vcm env nbias ncas pbias pcas envp envn env_fast pdh pdn thamax_envelope

* wire estimates, splitter to core and the output pins
cw_outp outp vss 20f
cw_outn outn vss 20f
cw_out out vss 30f
cw_env env vss 30f
.ends thamax
