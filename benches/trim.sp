thamax trim, whole circuit at x = 0 while a tester steps its trim and hold pins
.param vdd=1.8
.include $ROOT/spice/thamax.sp

* The supply ramps up from 0 and the run starts from all nodes at 0, as in the offset bench.
vsup vdd 0 pwl(0 0 10u {vdd})
vref vcm 0 1.0
rsrc vcm in 10k
ibias vdd ibias pwl(0 0 10u 5u)
xdut vdd 0 in vcm ibias out env trim_dm6 trim_dm5 trim_dm4 trim_dm3 trim_dm2 trim_dm1 trim_dm0
+ trim_cm6 trim_cm5 trim_cm4 trim_cm3 trim_cm2 trim_cm1 trim_cm0 trim_env6 trim_env5 trim_env4 trim_env3 trim_env2 trim_env1 trim_env0
+ hold_a hold_b env_fast pd thamax
cload out 0 10p
cenv env 0 10p

* The filter capacitor is held at vcm through a bench switch until 100 us, so only out's own
* offset is left for the envelope to settle.
spre vcm xdut.xenv.filter prectl 0 precharge
vprectl prectl 0 pwl(0 1 100u 1 100.01u 0)
.model precharge sw vt=0.5 vh=0.1 ron=1k roff=1e15

* trim, hold and mode pins through 1 kOhm, each plateau's levels written by thamax/trim.py
$PINS

.options reltol=1e-5 abstol=1e-13 vntol=1e-8 method=gear
.save v(vcm) v(out) v(env)

.control
set num_threads=1
* Nothing moves inside a plateau, so the step may grow long there; every pin edge is a breakpoint.
tran 20n $STOP 0 $MAX_STEP uic
let level = v(out) - v(vcm)
let gap = v(env) - v(out)
* Edges take steps finer than wrdata prints, so the record goes on the 20 ns grid first.
linearize level gap
set wr_singlescale
set wr_vecnames
wrdata trim.dat level gap
.endc
.end
