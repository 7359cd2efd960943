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

* Every joint of the string starts at out, away from false states of the poly resistors.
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
* Every node of the string must sit within 1 mV of out at dc. A false state of the poly
* model puts tens or hundreds of volts on some of them.
let string_mv = 1000*abs(v(xdut.filter) - v(out))
let worst = 1000*abs(v(xdut.tap) - v(out))
if worst > string_mv
  let string_mv = worst
end
let worst = 1000*abs(v(xdut.r2d) - v(out))
if worst > string_mv
  let string_mv = worst
end
let worst = 1000*abs(v(xdut.xr2e.s6) - v(out))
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
