thamax model_core, the core and its bias driven antiphase through the splitter's output impedance
.param vdd=1.8
.include $ROOT/spice/thamax_bias.sp

* splitter output impedance, as in the core_alone bench
.param zout_r0=0.66 zout_rhf=7.2k zout_l=1.42m

vsup vdd 0 pwl(0 0 10u {vdd})
ibias vdd ibias pwl(0 0 10u 5u)
xbias vdd 0 ibias nbias ncas pbias pcas vclamp 0 vdd thamax_bias

* a wins, a steps up by 200 mV and back, a steps by 4 mV and back, b wins, then the
* crossing sine from 100 us
vsa sa tonea pwl(0 1.02 40u 1.02 40.01u 1.22 50u 1.22 50.01u 1.02 65u 1.02 65.01u 1.024
+ 75u 1.024 75.01u 1.02 80u 1.02 80.01u 0.98 100u 0.98 100.01u 1.0)
vtonea tonea 0 dc 0 sin(0 50m 10k 100u)
vsb sb toneb pwl(0 0.98 80u 0.98 80.01u 1.02 100u 1.02 100.01u 1.0)
vtoneb toneb 0 dc 0 sin(0 -50m 10k 100u)

rza sa ma {zout_r0}
rhza ma ina {zout_rhf}
lza ma ina {zout_l}
rzb sb mb {zout_r0}
rhzb mb inb {zout_rhf}
lzb mb inb {zout_l}

xdut vdd 0 ina inb out out out nbias vclamp pcas vdd vdd thamax_core
cload out 0 10p

.options reltol=1e-5 abstol=1e-13 vntol=1e-8 method=gear
.save v(ina) v(inb) v(out)

.control
set num_threads=1
tran 10n 400u 0 10n uic
let ina = v(ina)
let inb = v(inb)
let out = v(out)
linearize ina inb out
set wr_singlescale
set wr_vecnames
wrdata model_core.dat ina inb out
.endc
.end
