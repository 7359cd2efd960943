* thamax_splitter, OTA and feedback network
.include thamax_splitter_ota.sp
.include thamax_splitter_res.sp

.subckt thamax_splitter vdd vss in vcm outp outn nbias ncas pbias pcas dmp dmn cmp cmn pdh pdn
xota vdd vss sumin sumref outp outn vcm cmfb cmfb nbias ncas pbias pcas dmp dmn cmp cmn pdh pdn thamax_splitter_ota
xres in vcm sumin sumref outp outn vss thamax_splitter_res
.ends thamax_splitter
