thamax core_loops, follower loops by Tian's method, winning alone and at crossover
.param vdd=1.8
vsup vdd 0 {vdd}

* Three copies of the core: a winning (1), b winning (2) and both at crossover (3).
* Each has its own probe, drive and bias, so all three probes inject in the same run.

* stand-in drive begin
* The whole splitter in front of each copy left the operating point unsolvable without
* transient fallback, so the inputs come from bench sources through 3 kOhm, a stand-in for
* the splitter's closed-loop output impedance.
va1 sa1 0 1.05
vb1 sb1 0 0.95
va2 sa2 0 0.95
vb2 sb2 0 1.05
vdiff diff 0 0
ba3 sa3 0 v = 1.0 + v(diff)/2
bb3 sb3 0 v = 1.0 - v(diff)/2
rsa1 sa1 ina1 3k ; stand-in for the splitter output impedance
rsb1 sb1 inb1 3k ; stand-in
rsa2 sa2 ina2 3k ; stand-in
rsb2 sb2 inb2 3k ; stand-in
rsa3 sa3 ina3 3k ; stand-in
rsb3 sb3 inb3 3k ; stand-in
* stand-in drive end

* bias, one block for each copy
ibias1 vdd ib1 5u
ibias2 vdd ib2 5u
ibias3 vdd ib3 5u
xbias1 vdd 0 ib1 nbias1 ncas1 pbias1 pcas1 vclamp1 thamax_bias
xbias2 vdd 0 ib2 nbias2 ncas2 pbias2 pcas2 vclamp2 thamax_bias
xbias3 vdd 0 ib3 nbias3 ncas3 pbias3 pcas3 vclamp3 thamax_bias

* cores under test
xdut1 vdd 0 ina1 inb1 y1 out1 out1 nbias1 vclamp1 pcas1 thamax_core
xdut2 vdd 0 ina2 inb2 out2 y2 out2 nbias2 vclamp2 pcas2 thamax_core
xdut3 vdd 0 ina3 inb3 y3 y3 out3 nbias3 vclamp3 pcas3 thamax_core
cload1 out1 0 10p
cload2 out2 0 10p
cload3 out3 0 10p

* Tian probes, y on the feedback side
vp1 y1 out1 dc 0 ac 0
ip1 0 out1 dc 0 ac 0
vp2 y2 out2 dc 0 ac 0
ip2 0 out2 dc 0 ac 0
vp3 y3 out3 dc 0 ac 0
ip3 0 out3 dc 0 ac 0

* sink share at crossover
* The drive currents are read from bench copies of the output devices at the same gate
* and drain voltages, because device currents are not visible in an extracted core.
bga3 ga3 0 v = v(xdut3.xa.first)
bgb3 gb3 0 v = v(xdut3.xb.first)
bd3 d3 0 v = v(out3)
xcopya3 da3 ga3 vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=30 ad=17.4 as=18.56 pd=128.7 ps=137.28
xcopyb3 db3 gb3 vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=30 ad=17.4 as=18.56 pd=128.7 ps=137.28
vsharea3 da3 d3 0
vshareb3 db3 d3 0

.control
set num_threads=1

* input difference for each share
dc vdiff -5m 5m 0.1m
let share = i(vsharea3)/(i(vsharea3) + i(vshareb3))
meas dc diff_31 find v(diff) when share=0.75
meas dc diff_11 find v(diff) when share=0.5
meas dc diff_13 find v(diff) when share=0.25
set diff31 = "$&diff_31"
set diff11 = "$&diff_11"
set diff13 = "$&diff_13"

* A margin search that finds no crossing keeps its sentinel, and its figure is not printed.
set pm31 = -1000
set pm11 = -1000
set pm13 = -1000

foreach case 31 11 13
  if $case = 31
    alter vdiff dc = $diff31
  end
  if $case = 11
    alter vdiff dc = $diff11
  end
  if $case = 13
    alter vdiff dc = $diff13
  end

  * voltage injection
  alter @vp1[acmag] = 1
  alter @vp2[acmag] = 1
  alter @vp3[acmag] = 1
  alter @ip1[acmag] = 0
  alter @ip2[acmag] = 0
  alter @ip3[acmag] = 0
  ac dec 20 1 1g
  let tv1 = -v(out1)/v(y1)
  let tv2 = -v(out2)/v(y2)
  let tv3 = -v(out3)/v(y3)
  set vplot = $curplot

  * current injection
  alter @vp1[acmag] = 0
  alter @vp2[acmag] = 0
  alter @vp3[acmag] = 0
  alter @ip1[acmag] = 1
  alter @ip2[acmag] = 1
  alter @ip3[acmag] = 1
  ac dec 20 1 1g
  let ti1 = (1 + i(vp1))/(-i(vp1))
  let ti2 = (1 + i(vp2))/(-i(vp2))
  let ti3 = (1 + i(vp3))/(-i(vp3))

  * return ratios and margins
  let t1 = ({$vplot}.tv1*ti1 - 1)/({$vplot}.tv1 + ti1 + 2)
  let t2 = ({$vplot}.tv2*ti2 - 1)/({$vplot}.tv2 + ti2 + 2)
  let t3 = ({$vplot}.tv3*ti3 - 1)/({$vplot}.tv3 + ti3 + 2)
  let t1db = db(t1)
  let t2db = db(t2)
  let t3db = db(t3)
  let pm1 = 180 + 180/pi*cph(t1)
  let pm2 = 180 + 180/pi*cph(t2)
  let pm3 = 180 + 180/pi*cph(t3)

  if $case = 31
    meas ac win_a_pm_deg find pm1 when t1db=0
    meas ac win_b_pm_deg find pm2 when t2db=0
    meas ac win_a_ugf_hz when t1db=0
    meas ac win_a_gain_db find t1db at=1
    let cross_a_31_pm = -1000
    meas ac cross_a_31_pm find pm3 when t3db=0
    set pm31 = "$&cross_a_31_pm"
  end
  if $case = 11
    let cross_a_11_pm = -1000
    meas ac cross_a_11_pm find pm3 when t3db=0
    let cross_b_11_pm = -1000
    meas ac cross_b_11_pm find pm3 when t3db=0
    set pm11 = "$&cross_a_11_pm"
  end
  if $case = 13
    let cross_b_13_pm = -1000
    meas ac cross_b_13_pm find pm3 when t3db=0
    set pm13 = "$&cross_b_13_pm"
  end
end

* crossover figures, the lower of each pair
let pm_31 = $pm31
let pm_11 = $pm11
let pm_13 = $pm13
if pm_31 > -500 & pm_11 > -500
  let cross_a_pm_deg = pm_31
  if pm_11 < pm_31
    let cross_a_pm_deg = pm_11
  end
  print cross_a_pm_deg
end
if pm_11 > -500 & pm_13 > -500
  let cross_b_pm_deg = pm_13
  if pm_11 < pm_13
    let cross_b_pm_deg = pm_11
  end
  print cross_b_pm_deg
end
.endc
.end
