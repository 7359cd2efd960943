thamax model_env, the envelope filter and buffer alone, out held at vcm + 0.1 V
.param vdd=1.8
.csparam vdd={vdd}
.include $ROOT/spice/thamax_bias.sp
.include $ROOT/spice/thamax_envelope.sp

vsup vdd 0 {vdd}
vref vcm 0 1.0
vout out 0 dc 1.1 ac 1
ibias vdd ibias 5u
xbias vdd 0 ibias nbias ncas pbias pcas vclamp 0 vdd thamax_bias

* The trim DAC's outputs sit on vcm at code 0. pd is low and pd_n high, and env_fast
* starts low; each goes through 1 kOhm.
vpd pd_drive 0 0
vpd_n pd_n_drive 0 {vdd}
vfast fast_drive 0 0
rpd pd_drive pd 1k
rpd_n pd_n_drive pd_n 1k
rfast fast_drive env_fast 1k
xenv vdd 0 out vcm env nbias ncas pbias pcas vcm vcm env_fast pd pd_n thamax_envelope
cenv env 0 10p

.options reltol=1e-5 abstol=1e-13 vntol=1e-8 method=gear
.save v(out) v(env)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 10 Hz mode
op
let offset = v(env) - v(out)
echo "offset_slow = $&offset" > env_dc.par
ac dec 40 0.01 1meg
let gain = mag(v(env))
wrdata env_slow.dat gain

* fast mode
alter vfast dc = $&const.vdd
op
let offset = v(env) - v(out)
echo "offset_fast = $&offset" >> env_dc.par
ac dec 40 0.01 1meg
let gain = mag(v(env))
wrdata env_fast.dat gain
.endc
.end
