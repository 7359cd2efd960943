thamax model_rectify, Verilog-A model through 10 kOhm into 10 pF
.param vdd=1.8 amp=0.1 freq=10k
.csparam amp={amp}
.csparam freq={freq}
.include $CONSTANTS

vsup vdd 0 pwl(0 0 10u {vdd})
vref vcm 0 1.0
vsrc src 0 dc 1.0 sin(1.0 {amp} {freq})
rsrc src in 10k
ibias vdd ibias pwl(0 0 10u 5u)
ndut vdd 0 in vcm ibias out $MODEL
cload out 0 10p

.save v(src) v(vcm) v(out) i(vsup) v(vdd) @ndut[splitter_a] @ndut[splitter_b]
.options reltol=1e-5 abstol=1e-13 vntol=1e-8 method=gear

.control
pre_osdi $OSDI
set num_threads=1
let period = 1/freq
let tstep = period/2000
let tstop = $PERIODS*period
tran $&tstep $&tstop 0 $&tstep uic

let src = v(src)
let vcm = v(vcm)
let out = v(out)
let outp = @ndut[splitter_a]
let outn = @ndut[splitter_b]
let isup = i(vsup)
let vdd = v(vdd)

* The clamps' stiff stops take steps finer than wrdata prints, so the record is
* put on the bench's fixed step before it is written.
linearize src vcm out outp outn isup vdd
set wr_singlescale
set wr_vecnames
wrdata rectify.dat src vcm out outp outn isup vdd
print amp freq > rectify.par
.endc
.end
