thamax rectify, whole circuit through 10 kOhm into 10 pF
.param vdd=1.8 amp=0.1 freq=10k
.csparam amp={amp}
.csparam freq={freq}
.include $ROOT/spice/thamax.sp

* The supply ramps up from 0 and the run starts from all nodes at 0, which is more
* robust than an operating point with this many poly resistors.
vsup vdd 0 pwl(0 0 10u {vdd})
vref vcm 0 1.0
vsrc src 0 dc 1.0 sin(1.0 {amp} {freq})
rsrc src in 10k
ibias vdd ibias pwl(0 0 10u 5u)
* trim, hold and power-down pins low, each through 1 kOhm, and env_fast high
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
rpd pins pd 1k
vfast fastpin 0 pwl(0 0 10u {vdd})
renv_fast fastpin env_fast 1k
xdut vdd 0 in vcm ibias out env dm6 dm5 dm4 dm3 dm2 dm1 dm0 cm6 cm5 cm4 cm3 cm2 cm1 cm0
+ env6 env5 env4 env3 env2 env1 env0 hold_a hold_b env_fast pd thamax
cload out 0 10p
cenv env 0 10p

* The filter capacitor is held at vcm + 2A/pi through a bench switch until start-up is over,
* because from 0 V the envelope would need a dozen of its time constants to settle.
vpre pre 0 {1.0 + 2*amp/3.141592653589793}
spre pre xdut.xenv.filter prectl 0 precharge
vprectl prectl 0 pwl(0 1 80u 1 80.01u 0)
.model precharge sw vt=0.5 vh=0.1 ron=1k roff=1e15

.options reltol=1e-5 abstol=1e-13 vntol=1e-8 method=gear
.save v(src) v(vcm) v(out) v(env) v(xdut.outp) v(xdut.outn) i(vsup) v(vdd)

.control
set num_threads=1
let period = 1/freq
let tstep = period/1000
* The window of thamax/measure.py opens after two periods and after START_UP there,
* and four whole periods follow it. The envelope is read over the last three.
let settle = 2*period
if settle < 110u
  let settle = 110u
end
let tstop = settle + 4*period
tran $&tstep $&tstop 0 $&tstep uic

let src = v(src)
let vcm = v(vcm)
let out = v(out)
let env = v(env)
let outp = v(xdut.outp)
let outn = v(xdut.outn)
let isup = i(vsup)
let vdd = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata rectify.dat src vcm out env outp outn isup vdd
print amp freq > rectify.par
.endc
.end
