thamax powerdown, supply current in pd from the drifted state and the wake-up, x = +50 mV
.param vdd=1.8
.include $ROOT/spice/thamax.sp

* The run starts in pd and pd falls at 20 us. The reference stops with pd, as a chip's would.
vsup vdd 0 dc {vdd}
vref vcm 0 1.0
vsrc src 0 1.05
rsrc src in 10k
ibias vdd ibias pwl(0 0 20u 0 20.01u 5u)
vpd pdsrc 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
rpd pdsrc pd 1k

* trim, hold and mode pins at code 0 with the holds off, each through 1 kOhm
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
rte6 pins te6 1k
rte5 pins te5 1k
rte4 pins te4 1k
rte3 pins te3 1k
rte2 pins te2 1k
rte1 pins te1 1k
rte0 pins te0 1k
rhold_a pins hold_a 1k
rhold_b pins hold_b 1k
renv_fast pins env_fast 1k
xdut vdd 0 in vcm ibias out env dm6 dm5 dm4 dm3 dm2 dm1 dm0 cm6 cm5 cm4 cm3 cm2 cm1 cm0
+ te6 te5 te4 te3 te2 te1 te0 hold_a hold_b env_fast pd thamax
cload out 0 10p
cenv env 0 10p

* drifted state after a long pd without its switches
* The folding nodes have leaked low, so the kick detector has pulled kick up, and the
* first-stage nodes have drifted up far enough to turn the output stages on. The bias lines
* sit where their diodes leave them with no current. The lag capacitor keeps its working
* level (0.77 to 0.85 V over the corners) within a few mV over 50 ms of pd at 85 C.
.ic v(xdut.xsplit.xota.foldp)=0 v(xdut.xsplit.xota.foldn)=0
.ic v(xdut.xsplit.xota.kick)={vdd} v(xdut.xsplit.xota.firstp)=0.9 v(xdut.xsplit.xota.firstn)=0.9
.ic v(ibias)=0.3 v(xdut.nbias)=0.3 v(xdut.ncas)=0.3
.ic v(xdut.pbias)={vdd-0.4} v(xdut.pcas)={vdd-0.4} v(xdut.vclamp)={vdd-0.4} v(xdut.xsplit.xota.pgate)={vdd-0.4}
.ic v(xdut.xsplit.xota.cmzero)=0.8 v(xdut.xsplit.xota.lagl)=0 v(xdut.xsplit.xota.lagh)={vdd}
.ic v(xdut.xsplit.xota.a1dsen)={vdd} v(xdut.xsplit.xota.a1dref)={vdd} v(xdut.outp)=1.0 v(xdut.outn)=1.0
.ic v(out)=0 v(env)=0

.options reltol=1e-5 abstol=1e-13 vntol=1e-8 method=gear
.save v(out) v(vcm) i(vsup)

.control
set num_threads=1
let t_pd = 20u
tran 10n 160u 0 200n

* pd current over the last 5 us before pd falls
meas tran isup_pd avg i(vsup) from=15u to=19.9u
let pd_current_ua = -1e6*isup_pd

* final value from the last 10 us, and the drift over the 20 us before it
meas tran out_end avg v(out) from=150u to=160u
meas tran out_before avg v(out) from=130u to=140u
let final_mv = 1e3*(out_end - 1.0)
let end_slope_uv_per_us = 1e6*(out_end - out_before)/20
let late = time gt t_pd
let bad = late and (abs(v(out) - out_end) gt 2m)
let wakeup_us = 1e6*(vecmax(time*bad) - t_pd)
print pd_current_ua wakeup_us final_mv end_slope_uv_per_us
.endc
.end
