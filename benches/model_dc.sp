thamax model_dc, whole circuit at x = +20 and -20 mV, then a 20 mV sine at 50 kHz
.param vdd=1.8
.include $ROOT/spice/thamax.sp

vsup vdd 0 pwl(0 0 10u {vdd})
vref vcm 0 1.0
* The splitter's slow CM correction settles about 60 us after the ramp, so the first dc
* window opens at 90 us.
vsrc src tone pwl(0 1.02 100u 1.02 101u 0.98 150u 0.98 151u 1.0)
vtone tone 0 dc 0 sin(0 20m 50k 160u)
rsrc src in 10k
ibias vdd ibias pwl(0 0 10u 5u)
xdut vdd 0 in vcm ibias out thamax
cload out 0 10p

.options reltol=1e-5 abstol=1e-13 vntol=1e-8 method=gear
.save v(src) v(in) v(vcm) v(out) v(xdut.outp) v(xdut.outn) i(vsup)

.control
set num_threads=1
tran 20n 280u 0 50n uic
let src = v(src)
let in = v(in)
let vcm = v(vcm)
let out = v(out)
let outp = v(xdut.outp)
let outn = v(xdut.outn)
let isup = i(vsup)
linearize src in vcm out outp outn isup
set wr_singlescale
set wr_vecnames
wrdata model_dc.dat src in vcm out outp outn isup
.endc
.end
