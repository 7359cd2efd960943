thamax env_alone, envelope filter and buffer alone: cut-offs, offset, leakage, trim gain, supply
.param vdd=1.8
.include $ROOT/spice/thamax_bias.sp
.include $ROOT/spice/thamax_envelope.sp

* The cell has a supply of its own, so its current is read apart from the bias cell's.
vsup vdd 0 {vdd}
vsup_env vdd_env 0 {vdd}
ibias vdd ibias dc 5u
xbias vdd 0 ibias nbias ncas pbias pcas vclamp 0 vdd thamax_bias

vref vcm 0 1.0
vout out 0 dc 1.1 ac 0

* trim gates as the DAC drives them, one gate on vcm and the other below it
vtrim trim 0 0
benvp envp 0 v = v(vcm) + min(v(trim), 0)
benvn envn 0 v = v(vcm) - max(v(trim), 0)

vfast env_fast 0 0
vpd pd 0 0
vpd_n pd_n 0 {vdd}

xdut vdd_env 0 out vcm env nbias ncas pbias pcas envp envn env_fast pd pd_n thamax_envelope
cload env 0 10p

* Every node of the filter starts at out, away from false states of the poly resistors.
.nodeset v(xdut.tap)=1.1 v(xdut.filter)=1.1 v(xdut.middle)=1.1 v(env)=1.1

.options reltol=1e-5 abstol=1e-15 vntol=1e-8

.control
set num_threads=1

* nodesets from a first operating point
* Later operating points and sweeps from scratch at the slow corners fell into false
* states of the poly resistors (the zero resistor at 1e200 V), so every analysis
* after the first starts from that point's voltages.
save all
op
set filetype=ascii
write settled.raw
shell python3 $ROOT/benches/nodesets.py run.sp settled.raw 0 settled.sp
source settled.sp

* 10 Hz mode
op
set supply = "$&v(vdd)"
let b_mv = 1000*(v(env) - v(out))
set b_slow = "$&b_mv"
set supply_ua = "$&i(vsup_env)"

* resistor check
* Both nodes of the filter must sit within 1 mV of out at dc. A false state of the poly
* model puts tens or hundreds of volts on some of them.
let string_mv = 1000*abs(v(xdut.filter) - v(out))
let worst = 1000*abs(v(xdut.tap) - v(out))
if worst > string_mv
  let string_mv = worst
end
print string_mv
set string_mv = "$&string_mv"

* 1 kHz mode
alter vfast dc = $supply
op
let b_mv = 1000*(v(env) - v(out))
set b_fast = "$&b_mv"

* trim gain at dc, 1 kHz mode
dc vtrim 0 26.5m 2.65m
let env_step = 1000*(v(env)[10] - v(env)[0])
let state_up = abs(v(env)[10] - v(out)[10])
set env_up = "$&env_step"
set state_up = "$&state_up"
dc vtrim 0 -26.5m -2.65m
let env_step = 1000*(v(env)[0] - v(env)[10])
let trim_slope = ($env_up + env_step)/53
let trim_state = $state_up + abs(v(env)[10] - v(out)[10])
set trim_ratio = "$&trim_slope"
set trim_state = "$&trim_state"

* cut-offs from out to env
alter @vout[acmag] = 1
ac dec 50 0.1 100k
let gain_db = db(v(env))
let corner_db = gain_db[0] - 3
let fast_hz = -1
meas ac fast_hz when gain_db=$&corner_db fall=1
set cutoff_fast = "$&fast_hz"
alter vfast dc = 0
ac dec 50 0.1 100k
let gain_db = db(v(env))
let corner_db = gain_db[0] - 3
let slow_hz = -1
meas ac slow_hz when gain_db=$&corner_db fall=1
set cutoff_slow = "$&slow_hz"

* power-down, the bias lines still up
* out goes to 0 as in the macro, where the core is off and xpd_out pulls it down.
alter vout dc = 0
alter vpd dc = $supply
alter vpd_n dc = 0
op
set pd_current = "$&i(vsup_env)"

* figures, only from a checked state
let string_mv = $string_mv
let cutoff_hz = $cutoff_slow
let cutoff_fast_hz = $cutoff_fast
let trim_state = $trim_state
if string_mv < 1 & trim_state < 0.02 & cutoff_hz > 0 & cutoff_fast_hz > 0
  let offset_mv = $b_fast
  let leak_mv = $b_slow - $b_fast
  let supply_ua = -1e6*$supply_ua
  let pd_na = -1e9*$pd_current
  let trim_gain = $trim_ratio
  print cutoff_hz cutoff_fast_hz offset_mv leak_mv trim_gain supply_ua pd_na
else
  echo "filter string off its dc state or no cut-off found, no figures"
end
.endc
.end
