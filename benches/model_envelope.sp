thamax model_envelope, the Verilog-A model's env in either mode and its wake-up after pd
.param vdd=1.8 amp=0.1 freq=1k tstop=10m tstep=5u
.param fast_start=1 fast_end=1 fast_until=1 pd_on=0 pd_until=1
.csparam tstop={tstop}
.csparam tstep={tstep}
.include $CONSTANTS

vsup vdd 0 pwl(0 0 10u {vdd})
vref vcm 0 1.0
vsrc src 0 dc 1.0 sin(1.0 {amp} {freq})
rsrc src in 10k
ibias vdd ibias pwl(0 0 10u 5u)
ndut vdd 0 in vcm ibias out env trim_dm6 trim_dm5 trim_dm4 trim_dm3 trim_dm2 trim_dm1 trim_dm0
+ trim_cm6 trim_cm5 trim_cm4 trim_cm3 trim_cm2 trim_cm1 trim_cm0
+ trim_env6 trim_env5 trim_env4 trim_env3 trim_env2 trim_env1 trim_env0 hold_a hold_b env_fast pd $MODEL
cload out 0 10p
cenv env 0 10p

* trim and hold pins low, each through 1 kOhm. env_fast holds fast_start until fast_until
* and then fast_end, and pd is high until pd_until when pd_on is set.
vpins pins 0 pwl(0 0 10n 0)
vfast fast 0 pwl(0 0 10u {vdd * fast_start} {fast_until} {vdd * fast_start} {fast_until + 10n} {vdd * fast_end})
vpd power_down 0 pwl(0 0 10u {vdd * pd_on} {pd_until} {vdd * pd_on} {pd_until + 10n} 0)
rpin_trim_dm6 pins trim_dm6 1k
rpin_trim_dm5 pins trim_dm5 1k
rpin_trim_dm4 pins trim_dm4 1k
rpin_trim_dm3 pins trim_dm3 1k
rpin_trim_dm2 pins trim_dm2 1k
rpin_trim_dm1 pins trim_dm1 1k
rpin_trim_dm0 pins trim_dm0 1k
rpin_trim_cm6 pins trim_cm6 1k
rpin_trim_cm5 pins trim_cm5 1k
rpin_trim_cm4 pins trim_cm4 1k
rpin_trim_cm3 pins trim_cm3 1k
rpin_trim_cm2 pins trim_cm2 1k
rpin_trim_cm1 pins trim_cm1 1k
rpin_trim_cm0 pins trim_cm0 1k
rpin_trim_env6 pins trim_env6 1k
rpin_trim_env5 pins trim_env5 1k
rpin_trim_env4 pins trim_env4 1k
rpin_trim_env3 pins trim_env3 1k
rpin_trim_env2 pins trim_env2 1k
rpin_trim_env1 pins trim_env1 1k
rpin_trim_env0 pins trim_env0 1k
rpin_hold_a pins hold_a 1k
rpin_hold_b pins hold_b 1k
rpin_env_fast fast env_fast 1k
rpin_pd power_down pd 1k

.save v(vcm) v(out) v(env)
.options reltol=1e-5 abstol=1e-13 vntol=1e-8 method=gear

.control
pre_osdi $OSDI
set num_threads=1
tran $&tstep $&tstop 0 $&tstep uic
let vcm = v(vcm)
let out = v(out)
let env = v(env)
linearize vcm out env
set wr_singlescale
set wr_vecnames
wrdata envelope.dat vcm out env
.endc
.end
