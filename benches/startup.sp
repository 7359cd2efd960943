thamax start-up, 10 us supply ramp, x = +50 mV
.param vdd=1.8 late=0
.include $ROOT/spice/thamax.sp

* late = 1 holds vcm and in at 0 until the supply is up, as on a chip that makes vcm from vdd
vsup vdd 0 pwl(0 0 10u {vdd})
vref vcm 0 pwl(0 {1.0*(1-late)} 10u {1.0*(1-late)} 20u 1.0)
vsrc src 0 pwl(0 {1.05*(1-late)} 10u {1.05*(1-late)} 20u 1.05)
rsrc src in 10k
ibias vdd ibias pwl(0 0 10u 5u)
* trim, hold, mode and power-down pins low, each through 1 kOhm
vpins pins 0 pwl(0 0 10n 0)
rdm6 pins dm6 1k
rdm5 pins dm5 1k
rdm4 pins dm4 1k
rdm3 pins dm3 1k
rdm2 pins dm2 1k
rdm1 pins dm1 1k
rdm0 pins dm0 1k
rcm6 pins cm6 1k
rcm5 pins cm5 1k
rcm4 pins cm4 1k
rcm3 pins cm3 1k
rcm2 pins cm2 1k
rcm1 pins cm1 1k
rcm0 pins cm0 1k
renv6 pins env6 1k
renv5 pins env5 1k
renv4 pins env4 1k
renv3 pins env3 1k
renv2 pins env2 1k
renv1 pins env1 1k
renv0 pins env0 1k
rhold_a pins hold_a 1k
rhold_b pins hold_b 1k
renv_fast pins env_fast 1k
rpd pins pd 1k
xdut vdd 0 in vcm ibias out env dm6 dm5 dm4 dm3 dm2 dm1 dm0 cm6 cm5 cm4 cm3 cm2 cm1 cm0
+ env6 env5 env4 env3 env2 env1 env0 hold_a hold_b env_fast pd thamax
cload out 0 10p
cenv env 0 10p

.options reltol=1e-4 method=gear
.save v(vcm) v(out) v(xdut.outp) v(xdut.outn)

.control
set num_threads=1
let ramp = 10u

tran 20n 130u 0 100n uic
let bad = (abs(v(out) - v(vcm) - 0.05) gt 2m) or (abs((v(xdut.outp) + v(xdut.outn))/2 - v(vcm)) gt 10m)
let settle = 1e6*(vecmax(time*bad) - ramp)
set vcm_first = "$&settle"

alterparam late=1
reset
tran 20n 130u 0 100n uic
let bad = (abs(v(out) - v(vcm) - 0.05) gt 2m) or (abs((v(xdut.outp) + v(xdut.outn))/2 - v(vcm)) gt 10m)
let vcm_late_us = 1e6*(vecmax(time*bad) - ramp)
let vcm_first_us = $vcm_first

if vcm_first_us < 0
  let vcm_first_us = 0
end
if vcm_late_us < 0
  let vcm_late_us = 0
end
let settle_us = vcm_first_us
if vcm_late_us > settle_us
  let settle_us = vcm_late_us
end
print vcm_first_us vcm_late_us settle_us
.endc
.end
