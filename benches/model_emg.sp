thamax model_emg, Verilog-A model fed a synthetic EMG record through 10 kOhm into 10 pF
.param vdd=1.8 tstop=1.6 tstep=5u
.csparam tstop={tstop}
.csparam tstep={tstep}
.include $CONSTANTS

* vsrc src 0 pwl(...), vcm + x, written by thamax/emg.py
.include $SOURCE

vsup vdd 0 pwl(0 0 10u {vdd})
vref vcm 0 1.0
rsrc src in 10k
ibias vdd ibias pwl(0 0 10u 5u)
ndut vdd 0 in vcm ibias out $MODEL
cload out 0 10p

.save v(src) v(vcm) v(out)
.options reltol=1e-5 abstol=1e-13 vntol=1e-8 method=gear

.control
pre_osdi $OSDI
set num_threads=1
tran $&tstep $&tstop 0 $&tstep uic

let src = v(src)
let vcm = v(vcm)
let out = v(out)
linearize src vcm out
set wr_singlescale
set wr_vecnames
wrdata emg.dat src vcm out
.endc
.end
