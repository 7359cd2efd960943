thamax model_dc, whole circuit at x = +20 and -20 mV, then a 20 mV sine at 50 kHz
.param vdd=1.8
.include $ROOT/spice/thamax.sp

vsup vdd 0 pwl(0 0 10u {vdd})
vref vcm 0 1.0
* The splitter's slow CM correction settles about 60 us after the ramp, so the first dc
* window opens at 90 us.
vsrc src tone pwl(0 1.02 100u 1.02 101u 0.98 150u 0.98 151u 1.0)
vtone tone 0 dc 0 sin(0 20m 50k 160u)
rsrc src in 10k
ibias vdd ibias pwl(0 0 10u 5u)
* trim and hold pins at code 0 with the holds off, each through 1 kOhm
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
rhold_a pins hold_a 1k
rhold_b pins hold_b 1k
rte6 pins te6 1k
rte5 pins te5 1k
rte4 pins te4 1k
rte3 pins te3 1k
rte2 pins te2 1k
rte1 pins te1 1k
rte0 pins te0 1k
renv_fast pins env_fast 1k
rpd pins pd 1k
xdut vdd 0 in vcm ibias out env dm6 dm5 dm4 dm3 dm2 dm1 dm0 cm6 cm5 cm4 cm3 cm2 cm1 cm0
+ te6 te5 te4 te3 te2 te1 te0 hold_a hold_b env_fast pd thamax
cload out 0 10p

.options reltol=1e-5 abstol=1e-13 vntol=1e-8 method=gear
.save v(src) v(in) v(vcm) v(out) v(xdut.outp) v(xdut.outn) i(vsup)

.control
set num_threads=1
tran 20n 280u 0 50n uic
let src = v(src)
let in = v(in)
let vcm = v(vcm)
let out = v(out)
let outp = v(xdut.outp)
let outn = v(xdut.outn)
let isup = i(vsup)
linearize src in vcm out outp outn isup
set wr_singlescale
set wr_vecnames
wrdata model_dc.dat src in vcm out outp outn isup
.endc
.end
