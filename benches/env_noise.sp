thamax env_noise, noise of env from 1 Hz to 1 kHz in the 10 Hz mode, out on an ideal source
.param vdd=1.8
.include $ROOT/spice/thamax_bias.sp
.include $ROOT/spice/thamax_envelope.sp

vsup vdd 0 {vdd}
ibias vdd ibias dc 5u
xbias vdd 0 ibias nbias ncas pbias pcas vclamp 0 vdd thamax_bias

vref vcm 0 1.0
vout out 0 dc 1.1 ac 1
vfast env_fast 0 0
vpd pd 0 0
vpd_n pd_n 0 {vdd}
xdut vdd 0 out vcm env nbias ncas pbias pcas vcm vcm env_fast pd pd_n thamax_envelope
cload env 0 10p

* linear twin of the filter
* The kit's res_xhigh_po body is a voltage-dependent expression, which ngspice treats as
* noiseless, and only its heads make noise. The twin carries the body's thermal noise,
* with R and C from the kit's own equations at this corner, and its cut-off is checked
* against env's.
.param rsegment = {sw_sky130_fd_pr__res_xhigh_po_rs*(217 - 0.0592)/(0.35 - 0.056 + 2*sw_polycd - 0.0672*(0.69 - 0.35))}
.param ctotal = {20*sw_cap_mim_ca*(50 + sw_cap_mim_dw*1e6)**2}
rtwin out twin {100*rsegment}
ctwin twin 0 {ctotal}

.nodeset v(xdut.tap)=1.1 v(xdut.filter)=1.1 v(xdut.middle)=1.1 v(env)=1.1 v(xdut.xr2a.s1)=1.1
+ v(xdut.xr2a.s2)=1.1 v(xdut.xr2a.s3)=1.1 v(xdut.xr2a.s4)=1.1 v(xdut.xr2a.s5)=1.1
+ v(xdut.xr2a.s6)=1.1 v(xdut.xr2a.s7)=1.1 v(xdut.xr2a.s8)=1.1 v(xdut.xr2a.s9)=1.1
+ v(xdut.xr2a.s10)=1.1 v(xdut.r2a)=1.1 v(xdut.xr2b.s1)=1.1 v(xdut.xr2b.s2)=1.1
+ v(xdut.xr2b.s3)=1.1 v(xdut.xr2b.s4)=1.1 v(xdut.xr2b.s5)=1.1 v(xdut.xr2b.s6)=1.1
+ v(xdut.xr2b.s7)=1.1 v(xdut.xr2b.s8)=1.1 v(xdut.xr2b.s9)=1.1 v(xdut.xr2b.s10)=1.1
+ v(xdut.r2b)=1.1 v(xdut.xr2c.s1)=1.1 v(xdut.xr2c.s2)=1.1 v(xdut.xr2c.s3)=1.1
+ v(xdut.xr2c.s4)=1.1 v(xdut.xr2c.s5)=1.1 v(xdut.xr2c.s6)=1.1 v(xdut.xr2c.s7)=1.1
+ v(xdut.xr2c.s8)=1.1 v(xdut.xr2c.s9)=1.1 v(xdut.xr2c.s10)=1.1 v(xdut.r2c)=1.1
+ v(xdut.xr2d.s1)=1.1 v(xdut.xr2d.s2)=1.1 v(xdut.xr2d.s3)=1.1 v(xdut.xr2d.s4)=1.1
+ v(xdut.xr2d.s5)=1.1 v(xdut.xr2d.s6)=1.1 v(xdut.xr2d.s7)=1.1 v(xdut.xr2d.s8)=1.1
+ v(xdut.xr2d.s9)=1.1 v(xdut.xr2d.s10)=1.1 v(xdut.r2d)=1.1 v(xdut.xr2e.s1)=1.1
+ v(xdut.xr2e.s2)=1.1 v(xdut.xr2e.s3)=1.1 v(xdut.xr2e.s4)=1.1 v(xdut.xr2e.s5)=1.1
+ v(xdut.xr2e.s6)=1.1 v(xdut.xr2e.s7)=1.1 v(xdut.xr2e.s8)=1.1 v(xdut.xr2e.s9)=1.1
+ v(xdut.xr2e.s10)=1.1 v(xdut.r2e)=1.1 v(xdut.xr2f.s1)=1.1 v(xdut.xr2f.s2)=1.1
+ v(xdut.xr2f.s3)=1.1 v(xdut.xr2f.s4)=1.1 v(xdut.xr2f.s5)=1.1 v(xdut.xr2f.s6)=1.1
+ v(xdut.xr2f.s7)=1.1 v(xdut.xr2f.s8)=1.1 v(xdut.xr2f.s9)=1.1 v(xdut.xr2f.s10)=1.1
+ v(xdut.r2f)=1.1 v(xdut.xr2g.s1)=1.1 v(xdut.xr2g.s2)=1.1 v(xdut.xr2g.s3)=1.1
+ v(xdut.xr2g.s4)=1.1 v(xdut.xr2g.s5)=1.1 v(xdut.xr2g.s6)=1.1 v(xdut.xr2g.s7)=1.1
+ v(xdut.xr2g.s8)=1.1 v(xdut.xr2g.s9)=1.1 v(xdut.xr2g.s10)=1.1 v(xdut.r2g)=1.1
+ v(xdut.xr2h.s1)=1.1 v(xdut.xr2h.s2)=1.1 v(xdut.xr2h.s3)=1.1 v(xdut.xr2h.s4)=1.1
+ v(xdut.xr2h.s5)=1.1 v(xdut.xr2h.s6)=1.1 v(xdut.xr2h.s7)=1.1 v(xdut.xr2h.s8)=1.1
+ v(xdut.xr2h.s9)=1.1 v(xdut.xr2h.s10)=1.1 v(xdut.r2h)=1.1 v(xdut.xr2i.s1)=1.1
+ v(xdut.xr2i.s2)=1.1 v(xdut.xr2i.s3)=1.1 v(xdut.xr2i.s4)=1.1 v(xdut.xr2i.s5)=1.1
+ v(xdut.xr2i.s6)=1.1 v(xdut.xr2i.s7)=1.1 v(xdut.xr2i.s8)=1.1 v(xdut.xr2i.s9)=1.1
+ v(xdut.xr2i.s10)=1.1

* KLU returns wrong noise, so this deck keeps the sparse solver.
.options sparse reltol=1e-5 abstol=1e-15 vntol=1e-8

.control
set num_threads=1
op
let state_mv = 1000*(v(env) - v(out))
print state_mv
set state_mv = "$&state_mv"

* cut-offs of env and the twin
ac dec 50 0.1 1k
let env_db = db(v(env))
let twin_db = db(v(twin))
let env_corner = env_db[0] - 3
let twin_corner = twin_db[0] - 3
let env_hz = -1
let twin_hz = -1
meas ac env_hz when env_db=$&env_corner fall=1
meas ac twin_hz when twin_db=$&twin_corner fall=1
let twin_gap_pct = 100*(twin_hz/env_hz - 1)
set twin_gap = "$&twin_gap_pct"

* env as the kit models it: the buffer and the resistor heads
noise v(env) vout dec 20 1 1k
setplot noise2
let model_uv = 1e6*onoise_total
set model_uv = "$&model_uv"

* the poly bodies' thermal noise through the filter
noise v(twin) vout dec 20 1 1k
setplot noise4
let body_uv = 1e6*onoise_total
let state_mv = $state_mv
let twin_gap_pct = $twin_gap
let model_uv = $model_uv

* figures, only from a checked state and a twin that matches the filter
if abs(state_mv) < 5 & abs(twin_gap_pct) < 3 & body_uv > 1
  let noise_uv = sqrt(model_uv^2 + body_uv^2)
  print model_uv body_uv twin_gap_pct noise_uv
else
  echo "state off, twin off the filter or no body noise, no figure"
end
.endc
.end
