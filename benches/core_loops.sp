thamax core_loops, follower loops by Tian's method with the splitter in front
.param vdd=1.8
.include $ROOT/spice/thamax.sp

* Three copies of the whole circuit: a winning (1), b winning (2) and both at crossover (3).
* Each has its own bias, splitter, probe and source, so all three probes inject in one run.
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vref vcm 0 1.0
vsrc1 src1 0 1.05
vsrc2 src2 0 0.95
vsrc3 src3 0 dc 1.0 pwl(0 0.997 60u 0.997 260u 1.003)
rsrc1 src1 in1 10k
rsrc2 src2 in2 10k
rsrc3 src3 in3 10k

* bias
ibias1 vdd ib1 dc 5u pwl(0 0 10u 5u)
ibias2 vdd ib2 dc 5u pwl(0 0 10u 5u)
ibias3 vdd ib3 dc 5u pwl(0 0 10u 5u)
xbias1 vdd 0 ib1 nbias1 ncas1 pbias1 pcas1 vclamp1 0 vdd thamax_bias
xbias2 vdd 0 ib2 nbias2 ncas2 pbias2 pcas2 vclamp2 0 vdd thamax_bias
xbias3 vdd 0 ib3 nbias3 ncas3 pbias3 pcas3 vclamp3 0 vdd thamax_bias

* splitters
* trim gates on vcm, where code 0 leaves them
xsplit1 vdd 0 in1 vcm outp1 outn1 nbias1 ncas1 pbias1 pcas1 vcm vcm vcm vcm 0 vdd thamax_splitter
xsplit2 vdd 0 in2 vcm outp2 outn2 nbias2 ncas2 pbias2 pcas2 vcm vcm vcm vcm 0 vdd thamax_splitter
xsplit3 vdd 0 in3 vcm outp3 outn3 nbias3 ncas3 pbias3 pcas3 vcm vcm vcm vcm 0 vdd thamax_splitter

* cores under test, loop a broken at fba in copy 1, b at fbb in copy 2, both in copy 3
xdut1 vdd 0 outp1 outn1 y1 out1 out1 nbias1 vclamp1 pcas1 vdd vdd thamax_core
xdut2 vdd 0 outp2 outn2 out2 y2 out2 nbias2 vclamp2 pcas2 vdd vdd thamax_core
xdut3 vdd 0 outp3 outn3 y3 y3 out3 nbias3 vclamp3 pcas3 vdd vdd thamax_core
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
* drive_copies.py adds the copies (xcopya3 on da3, xcopyb3 on db3) to the sourced decks,
* sized from the xdrive line of spice/thamax_core.sp, so a resized follower is copied as
* it stands. The first transient does not read them.
bga3 ga3 0 v = v(xdut3.xa.first)
bgb3 gb3 0 v = v(xdut3.xb.first)
bd3 d3 0 v = v(out3)
vsharea3 da3 d3 0
vshareb3 db3 d3 0

.options reltol=1e-5 abstol=1e-13 vntol=1e-8 method=gear

.control
set num_threads=1

* operating point from a transient
* A plain op falls into false states of the poly resistors, so the deck settles from a
* supply ramp and sources a copy of itself whose nodesets are the settled voltages. The
* copy is read without HSPICE compatibility, under which the dc sweep below fails at its
* first point. Its operating point at tt is the same within a microvolt.
save all
tran 50n 60u 59.9u 50n uic
set filetype=ascii
write settled.raw
shell python3 $ROOT/benches/drive_copies.py $ROOT/spice/thamax_core.sp run.sp bench.sp xcopya3 da3 ga3 xcopyb3 db3 gb3
shell python3 $ROOT/benches/nodesets.py bench.sp settled.raw 60e-6 settled.sp
unset ngbehavior
source settled.sp

* input for each share
* 3:1 to 1:3 spans well under a millivolt of x. The sweep starts from the settled state
* with b clearly winning in copy 3 and follows the solution in 20 uV steps.
* An op at the first point comes first, so the sweep starts from the nodesets' solution.
alter vsrc3 dc = 0.997
op
dc vsrc3 0.997 1.003 20u
write swept.raw
let share = i(vsharea3)/(i(vsharea3) + i(vshareb3))
let x_31 = -1
let x_11 = -1
let x_13 = -1
meas dc x_31 find v(src3) when share=0.75
meas dc x_11 find v(src3) when share=0.5
meas dc x_13 find v(src3) when share=0.25
let found = (x_31 gt 0) & (x_11 gt 0) & (x_13 gt 0)
set state_ok = "$&found"
if found lt 0.5
  echo "a crossover share was not found in the sweep"
  let x_31 = 1.0
  let x_11 = 1.0
  let x_13 = 1.0
end

* Each ac runs at the stored sweep point nearest to its share, with the nodesets of that
* exact dc solution, because a crossover state moves too far for Newton within 1 mV of x.
let x_31 = 0.997 + 20u*floor((x_31 - 0.997)/20u + 0.5)
let x_11 = 0.997 + 20u*floor((x_11 - 0.997)/20u + 0.5)
let x_13 = 0.997 + 20u*floor((x_13 - 0.997)/20u + 0.5)
set x31 = "$&x_31"
set x11 = "$&x_11"
set x13 = "$&x_13"

* A margin search that finds no crossing keeps its sentinel, and its figure is not printed.
set pm31 = -1000
set pm11 = -1000
set pm13 = -1000

foreach case 31 11 13
  * Each sourced copy loads the kit's whole model library again, near 1.5 GB, so the
  * previous copy and its plots are freed first.
  remcirc
  destroy all
  if $case = 31
    shell python3 $ROOT/benches/nodesets.py bench.sp swept.raw $x31 share.sp
    source share.sp
    alter vsrc3 dc = $x31
  end
  if $case = 11
    shell python3 $ROOT/benches/nodesets.py bench.sp swept.raw $x11 share.sp
    source share.sp
    alter vsrc3 dc = $x11
  end
  if $case = 13
    shell python3 $ROOT/benches/nodesets.py bench.sp swept.raw $x13 share.sp
    source share.sp
    alter vsrc3 dc = $x13
  end

  * state check at this point
  op
  let cm1 = abs((v(outp1) + v(outn1))/2 - 1.0)
  let cm2 = abs((v(outp2) + v(outn2))/2 - 1.0)
  let cm3 = abs((v(outp3) + v(outn3))/2 - 1.0)
  let track1 = abs(v(out1) - v(outp1))
  let track2 = abs(v(out2) - v(outn2))
  let track3 = abs(v(out3) - (v(outp3) + v(outn3) + abs(v(outp3) - v(outn3)))/2)
  set case_ok = 1
  if cm1 > 10m | cm2 > 10m | cm3 > 10m | track1 > 2m | track2 > 2m | track3 > 2m
    set state_ok = 0
    set case_ok = 0
    echo "state off at case $case: cm $&cm1 $&cm2 $&cm3, tracking $&track1 $&track2 $&track3"
  end
  if $case_ok = 0
    continue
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
    let win_a_pm = -1000
    let win_b_pm = -1000
    meas ac win_a_pm find pm1 when t1db=0
    meas ac win_b_pm find pm2 when t2db=0
    meas ac win_a_ugf_hz when t1db=0
    meas ac win_a_gain_db find t1db at=1
    set pma = "$&win_a_pm"
    set pmb = "$&win_b_pm"
    let cross_a_31_pm = -1000
    meas ac cross_a_31_pm find pm3 when t3db=0
    set pm31 = "$&cross_a_31_pm"
  end
  if $case = 11
    let cross_11_pm = -1000
    meas ac cross_11_pm find pm3 when t3db=0
    set pm11 = "$&cross_11_pm"
  end
  if $case = 13
    let cross_b_13_pm = -1000
    meas ac cross_b_13_pm find pm3 when t3db=0
    set pm13 = "$&cross_b_13_pm"
  end
end

* figures, only from a checked state; crossover is the lower of each pair
let ok = $state_ok
let pm_a = $pma
let pm_b = $pmb
let pm_31 = $pm31
let pm_11 = $pm11
let pm_13 = $pm13
if ok > 0.5
  if pm_a > -500
    let win_a_pm_deg = pm_a
    print win_a_pm_deg
  end
  if pm_b > -500
    let win_b_pm_deg = pm_b
    print win_b_pm_deg
  end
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
end
.endc
.end
