thamax hold, the core and its bias with each hold switch asserted in turn at x = 0 and +/-20 mV
.param vdd=1.8
.include $ROOT/spice/thamax_bias.sp

* splitter output impedance, as in the core_alone bench
.param zout_r0=0.66 zout_rhf=7.2k zout_l=1.42m

vsup vdd 0 pwl(0 0 10u {vdd})
ibias vdd ibias pwl(0 0 10u 5u)
xbias vdd 0 ibias nbias ncas pbias pcas vclamp 0 vdd thamax_bias

* x = 0 from 0, +20 mV from 60 us, -20 mV from 120 us; in each 60 us window no hold,
* then hold_b from 20 us, then hold_a from 40 us
.param vcm=1.0 step=20m
vx x 0 pwl(0 0 60u 0 60.1u {step} 120u {step} 120.1u {-step})
bsa sa 0 v = {vcm} + v(x)
bsb sb 0 v = {vcm} - v(x)
vholda holda_n 0 pwl(0 {vdd} 40u {vdd} 40.1u 0 60u 0 60.1u {vdd} 100u {vdd} 100.1u 0 120u 0
+ 120.1u {vdd} 160u {vdd} 160.1u 0)
vholdb holdb_n 0 pwl(0 {vdd} 20u {vdd} 20.1u 0 40u 0 40.1u {vdd} 80u {vdd} 80.1u 0 100u 0
+ 100.1u {vdd} 140u {vdd} 140.1u 0 160u 0 160.1u {vdd})

rza sa ma {zout_r0}
rhza ma ina {zout_rhf}
lza ma ina {zout_l}
rzb sb mb {zout_r0}
rhzb mb inb {zout_rhf}
lzb mb inb {zout_l}

xdut vdd 0 ina inb out out out nbias vclamp pcas holda_n holdb_n thamax_core
cload out 0 10p

* held output device current
* Device currents are not visible in an extracted core, so the current of each output device
* is read from a bench copy at its gate and drain voltages. drive_copies.py adds the copies
* (xcopya on da, xcopyb on db) to the sourced deck, sized from the xdrive line of
* spice/thamax_core.sp, so a resized follower is copied as it stands.
bga ga 0 v = v(xdut.xa.first)
bgb gb 0 v = v(xdut.xb.first)
bd d 0 v = v(out)
vcopya da d 0
vcopyb db d 0

* off switch leakage
* Copies of the xhold line, off (xleaka on la, xleakb on lb, gates on vdd), with their drains
* at each first-stage node, read the current that an off switch pushes into that node at the
* voltage it sees in operation. drive_copies.py adds them too, sized from the xhold line.
* About VSD x 1 pS of it is ngspice's gmin across the drain junction.
bfa fa 0 v = v(xdut.xa.first)
bfb fb 0 v = v(xdut.xb.first)
vleaka la fa 0
vleakb lb fb 0

.options reltol=1e-5 abstol=1e-13 vntol=1e-8 method=gear
.save v(vdd) v(ina) v(inb) v(out) v(xdut.xa.first) v(xdut.xb.first) i(vcopya) i(vcopyb) i(vleaka) i(vleakb)

.control
set num_threads=1
* This deck loads without the copies; the copy that it sources holds them and no control section.
shell python3 $ROOT/benches/drive_copies.py $ROOT/spice/thamax_core.sp run.sp drives.sp xcopya da ga xcopyb db gb
shell python3 $ROOT/benches/drive_copies.py --device xhold --circuit $ROOT/spice/thamax_core.sp drives.sp bench.sp xleaka la vdd xleakb lb vdd
source bench.sp
tran 20n 180u 0 20n uic

* each state read over its last 4 us
meas tran none_zero avg v(out) from=16u to=20u
meas tran runa_zero avg v(xdut.xa.first) from=16u to=20u
meas tran runb_zero avg v(xdut.xb.first) from=16u to=20u
meas tran leaka_zero avg i(vleaka) from=16u to=20u
meas tran leakb_zero avg i(vleakb) from=16u to=20u
meas tran holdb_zero avg v(out) from=36u to=40u
meas tran ina_zero avg v(ina) from=36u to=40u
meas tran firstb_zero avg v(xdut.xb.first) from=36u to=40u
meas tran heldb_zero avg i(vcopyb) from=36u to=40u
meas tran holda_zero avg v(out) from=56u to=60u
meas tran inb_zero avg v(inb) from=56u to=60u
meas tran firsta_zero avg v(xdut.xa.first) from=56u to=60u
meas tran helda_zero avg i(vcopya) from=56u to=60u

meas tran none_pos avg v(out) from=76u to=80u
meas tran runa_pos avg v(xdut.xa.first) from=76u to=80u
meas tran runb_pos avg v(xdut.xb.first) from=76u to=80u
meas tran leaka_pos avg i(vleaka) from=76u to=80u
meas tran leakb_pos avg i(vleakb) from=76u to=80u
meas tran loser_pos avg i(vcopyb) from=76u to=80u
meas tran holdb_pos avg v(out) from=96u to=100u
meas tran ina_pos avg v(ina) from=96u to=100u
meas tran firstb_pos avg v(xdut.xb.first) from=96u to=100u
meas tran heldb_pos avg i(vcopyb) from=96u to=100u
meas tran holda_pos avg v(out) from=116u to=120u
meas tran inb_pos avg v(inb) from=116u to=120u
meas tran firsta_pos avg v(xdut.xa.first) from=116u to=120u
meas tran helda_pos avg i(vcopya) from=116u to=120u

meas tran none_neg avg v(out) from=136u to=140u
meas tran runa_neg avg v(xdut.xa.first) from=136u to=140u
meas tran loser_neg avg i(vcopya) from=136u to=140u
meas tran runb_neg avg v(xdut.xb.first) from=136u to=140u
meas tran leaka_neg avg i(vleaka) from=136u to=140u
meas tran leakb_neg avg i(vleakb) from=136u to=140u
meas tran holdb_neg avg v(out) from=156u to=160u
meas tran ina_neg avg v(ina) from=156u to=160u
meas tran firstb_neg avg v(xdut.xb.first) from=156u to=160u
meas tran heldb_neg avg i(vcopyb) from=156u to=160u
meas tran holda_neg avg v(out) from=176u to=180u
meas tran inb_neg avg v(inb) from=176u to=180u
meas tran firsta_neg avg v(xdut.xa.first) from=176u to=180u
meas tran helda_neg avg i(vcopya) from=176u to=180u

meas tran vdd_dc avg v(vdd) from=16u to=20u

* each path alone, from the plain follower when it wins (x = +20 mV for a, -20 mV for b)
let vcm = 1.0
let oa_mv = 1000*(holdb_zero - vcm)
let ob_mv = 1000*(holda_zero - vcm)
let a_win = none_pos - ina_pos
let b_win = none_neg - inb_neg
let match_b = vector(3)
let match_b[0] = abs(holdb_zero - ina_zero - a_win)
let match_b[1] = abs(holdb_pos - ina_pos - a_win)
let match_b[2] = abs(holdb_neg - ina_neg - a_win)
let match_a = vector(3)
let match_a[0] = abs(holda_zero - inb_zero - b_win)
let match_a[1] = abs(holda_pos - inb_pos - b_win)
let match_a[2] = abs(holda_neg - inb_neg - b_win)
let hold_b_match_uv = 1e6*vecmax(match_b)
let hold_a_match_uv = 1e6*vecmax(match_a)

* the held follower's first-stage node and output device
let drop_b = vector(3)
let drop_b[0] = vdd_dc - firstb_zero
let drop_b[1] = vdd_dc - firstb_pos
let drop_b[2] = vdd_dc - firstb_neg
let drop_a = vector(3)
let drop_a[0] = vdd_dc - firsta_zero
let drop_a[1] = vdd_dc - firsta_pos
let drop_a[2] = vdd_dc - firsta_neg
let hold_b_drop_mv = 1000*vecmax(drop_b)
let hold_a_drop_mv = 1000*vecmax(drop_a)
let held_b = vector(3)
let held_b[0] = abs(heldb_zero)
let held_b[1] = abs(heldb_pos)
let held_b[2] = abs(heldb_neg)
let held_a = vector(3)
let held_a[0] = abs(helda_zero)
let held_a[1] = abs(helda_pos)
let held_a[2] = abs(helda_neg)
let held_b_na = 1e9*vecmax(held_b)
let held_a_na = 1e9*vecmax(held_a)

* source-drain voltage across an off switch in operation, the largest of both paths
let vsd = vector(6)
let vsd[0] = vdd_dc - runa_zero
let vsd[1] = vdd_dc - runa_pos
let vsd[2] = vdd_dc - runa_neg
let vsd[3] = vdd_dc - runb_zero
let vsd[4] = vdd_dc - runb_pos
let vsd[5] = vdd_dc - runb_neg
let switch_vsd_v = vecmax(vsd)

* off switch leakage into either first-stage node, the largest
let leak = vector(6)
let leak[0] = abs(leaka_zero)
let leak[1] = abs(leaka_pos)
let leak[2] = abs(leaka_neg)
let leak[3] = abs(leakb_zero)
let leak[4] = abs(leakb_pos)
let leak[5] = abs(leakb_neg)
let off_leak_na = 1e9*vecmax(leak)

* the plain loser's share, which a hold hands to the other path
let loser_ua = 1e6*max(abs(loser_pos), abs(loser_neg))

print oa_mv ob_mv hold_b_match_uv hold_a_match_uv
print hold_b_drop_mv hold_a_drop_mv held_b_na held_a_na switch_vsd_v loser_ua off_leak_na
.endc
.end
