thamax trim_rectify, whole circuit through 10 kOhm into 10 pF with the codes of the trim search
.param vdd=1.8 amp=0.01 freq=1k
.csparam amp={amp}
.csparam freq={freq}
.include $ROOT/spice/thamax.sp

* stimulus and window as benches/rectify.sp
vsup vdd 0 pwl(0 0 10u {vdd})
vref vcm 0 1.0
vsrc src 0 dc 1.0 sin(1.0 {amp} {freq})
rsrc src in 10k
ibias vdd ibias pwl(0 0 10u 5u)
xdut vdd 0 in vcm ibias out env trim_dm6 trim_dm5 trim_dm4 trim_dm3 trim_dm2 trim_dm1 trim_dm0
+ trim_cm6 trim_cm5 trim_cm4 trim_cm3 trim_cm2 trim_cm1 trim_cm0 trim_env6 trim_env5 trim_env4 trim_env3 trim_env2 trim_env1 trim_env0
+ hold_a hold_b env_fast pd thamax
cload out 0 10p
cenv env 0 10p

* filter capacitor held at vcm + 2A/pi until 80 us, as in benches/rectify.sp
vpre pre 0 {1.0 + 2*amp/3.141592653589793}
spre pre xdut.xenv.filter prectl 0 precharge
vprectl prectl 0 pwl(0 1 80u 1 80.01u 0)
.model precharge sw vt=0.5 vh=0.1 ron=1k roff=1e15

* trim pins at the codes found, holds off, env_fast high, written by thamax/trim.py
$PINS

.options reltol=1e-5 abstol=1e-13 vntol=1e-8 method=gear
.save v(src) v(vcm) v(out) v(env) v(xdut.outp) v(xdut.outn) i(vsup) v(vdd)

.control
set num_threads=1
let period = 1/freq
let tstep = period/1000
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
