thamax core_alone, follower loops of the core winning alone, driven through the splitter's output impedance
.param vdd=1.8
.include $ROOT/spice/thamax_bias.sp

* Closed-loop output impedance of one splitter output
* Measured at tt by bench splitter_zout: 0.66 ohm at dc, rising with the falling loop gain
* to 5.6 kOhm at 1 MHz (phase +39 deg) and 6.5 kOhm at 10 MHz. R0 in series with Rhf || L
* is within 11 % of it from 300 kHz to 10 MHz, around the follower's crossover, and larger
* than measured outside that band.
.param zout_r0=0.66 zout_rhf=7.2k zout_l=1.42m

vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
ibias1 vdd ib1 dc 5u pwl(0 0 10u 5u)
ibias2 vdd ib2 dc 5u pwl(0 0 10u 5u)
xbias1 vdd 0 ib1 nbias1 ncas1 pbias1 pcas1 vclamp1 0 vdd thamax_bias
xbias2 vdd 0 ib2 nbias2 ncas2 pbias2 pcas2 vclamp2 0 vdd thamax_bias

* a winning in copy 1, b winning in copy 2
va1 sa1 0 1.05
vb1 sb1 0 0.95
va2 sa2 0 0.95
vb2 sb2 0 1.05

* drive networks
rza1 sa1 ma1 {zout_r0}
rhza1 ma1 ina1 {zout_rhf}
lza1 ma1 ina1 {zout_l}
rzb1 sb1 mb1 {zout_r0}
rhzb1 mb1 inb1 {zout_rhf}
lzb1 mb1 inb1 {zout_l}
rza2 sa2 ma2 {zout_r0}
rhza2 ma2 ina2 {zout_rhf}
lza2 ma2 ina2 {zout_l}
rzb2 sb2 mb2 {zout_r0}
rhzb2 mb2 inb2 {zout_rhf}
lzb2 mb2 inb2 {zout_l}

* cores under test, a broken at fba in copy 1, b at fbb in copy 2
xdut1 vdd 0 ina1 inb1 y1 out1 out1 nbias1 vclamp1 pcas1 vdd vdd thamax_core
xdut2 vdd 0 ina2 inb2 out2 y2 out2 nbias2 vclamp2 pcas2 vdd vdd thamax_core
cload1 out1 0 10p
cload2 out2 0 10p

* Tian probes, y on the feedback side
vp1 y1 out1 dc 0 ac 0
ip1 0 out1 dc 0 ac 0
vp2 y2 out2 dc 0 ac 0
ip2 0 out2 dc 0 ac 0

.options reltol=1e-5 abstol=1e-13 vntol=1e-8 method=gear

.control
set num_threads=1

* operating point from a transient
* A plain op can fall into false states of the poly resistors, so the small-signal runs use
* a copy of this deck whose nodesets are the voltages settled after a supply ramp.
tran 50n 60u 0 50n uic
set filetype=ascii
write settled.raw
shell python3 $ROOT/benches/nodesets.py run.sp settled.raw 60e-6 settled.sp
source settled.sp

* state check
op
let track1 = abs(v(out1) - 1.05)
let track2 = abs(v(out2) - 1.05)
let tracking = (track1 lt 2m) & (track2 lt 2m)
set state_ok = "$&tracking"
if tracking < 0.5
  echo "state off: tracking $&track1 $&track2"
end

* voltage injection
alter @vp1[acmag] = 1
alter @vp2[acmag] = 1
ac dec 20 1 1g
let tv1 = -v(out1)/v(y1)
let tv2 = -v(out2)/v(y2)
set vplot = $curplot

* current injection
alter @vp1[acmag] = 0
alter @vp2[acmag] = 0
alter @ip1[acmag] = 1
alter @ip2[acmag] = 1
ac dec 20 1 1g
let ti1 = (1 + i(vp1))/(-i(vp1))
let ti2 = (1 + i(vp2))/(-i(vp2))

* return ratios and margins
let t1 = ({$vplot}.tv1*ti1 - 1)/({$vplot}.tv1 + ti1 + 2)
let t2 = ({$vplot}.tv2*ti2 - 1)/({$vplot}.tv2 + ti2 + 2)
let t1db = db(t1)
let t2db = db(t2)
let pm1 = 180 + 180/pi*cph(t1)
let pm2 = 180 + 180/pi*cph(t2)
let win_a_pm = -1000
let win_b_pm = -1000
meas ac win_a_pm find pm1 when t1db=0
meas ac win_b_pm find pm2 when t2db=0

* the lower margin, only from a checked state
let ok = $state_ok
if ok > 0.5 & win_a_pm > -500 & win_b_pm > -500
  let win_pm_deg = win_a_pm
  if win_b_pm < win_a_pm
    let win_pm_deg = win_b_pm
  end
  print win_pm_deg
end
.endc
.end
