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

.nodeset v(xdut.tap)=1.1 v(xdut.filter)=1.1 v(xdut.middle)=1.1 v(env)=1.1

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
