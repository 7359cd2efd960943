* thamax precision rectifier, top level
.include thamax_bias.sp
.include thamax_splitter.sp
.include thamax_core.sp

.subckt thamax vdd vss in vcm ibias out
xbias vdd vss ibias nbias ncas pbias pcas vclamp thamax_bias
xsplit vdd vss in vcm outp outn nbias ncas pbias pcas thamax_splitter
xcore vdd vss outp outn out out out nbias vclamp pcas vdd vdd thamax_core

* wire estimates, splitter to core and the output pin
cw_outp outp vss 20f
cw_outn outn vss 20f
cw_out out vss 30f
.ends thamax
