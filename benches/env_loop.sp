thamax env_loop, envelope buffer's loop into 10 pF, Tian's method at a break of the unity feedback
.param vdd=1.8
.include $ROOT/spice/thamax_bias.sp
.include $ROOT/spice/thamax_envelope.sp

vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
ibias vdd ibias dc 5u pwl(0 0 10u 5u)
xbias vdd 0 ibias nbias ncas pbias pcas vclamp 0 vdd thamax_bias

* input at the top of the swing, where the output device has the least headroom
.param vin=1.3
vref vcm 0 1.0
vin in 0 {vin}

* buffer with its feedback broken between env and fb, trim gates on vcm
xdut vdd 0 in fb env nbias pcas vcm vcm pd_n thamax_envelope_buffer
vpd_n pd_n 0 dc {vdd} pwl(0 0 10u {vdd})
cload env 0 10p

* Tian probes, y on the feedback side
vprobe fb env dc 0 ac 0
iprobe 0 env dc 0 ac 0

.options reltol=1e-5 abstol=1e-13 vntol=1e-8 method=gear

.control
set num_threads=1

* operating point from a transient
save all
tran 50n 60u 59.9u 50n uic
set filetype=ascii
write settled.raw
shell python3 $ROOT/benches/nodesets.py run.sp settled.raw 60e-6 settled.sp
source settled.sp
op

* state check
let state_mv = 1000*(v(env) - v(in))
print state_mv
if abs(state_mv) < 5

* voltage injection
alter @vprobe[acmag] = 1
ac dec 20 10 1g
let tv = -v(env)/v(fb)
set vplot = $curplot

* current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 10 1g
let ti = (1 + i(vprobe))/(-i(vprobe))

* return ratio and margin
let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let t_db = db(t)
let margin = 180 + 180/pi*cph(t)
let pm_deg = -1000
let ugf_hz = -1
meas ac pm_deg find margin when t_db=0
meas ac ugf_hz when t_db=0
let dc_db = t_db[0]
print dc_db
else
  echo "env more than 5 mV from in, no margin"
end
.endc
.end
