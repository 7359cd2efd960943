thamax model_crossing, the model's followers on an ideal antiphase pair, as the model_core crossing
.param vdd=1.8 amp=50m freq=10k
.include $CONSTANTS

vsup vdd 0 {vdd}
vref vcm 0 1.0
vsrc in 0 dc 1.0 sin(1.0 {amp} {freq})
ibias vdd ibias 5u
ndut vdd 0 in vcm ibias out $MODEL
cload out 0 10p

.save v(out) @ndut[splitter_a] @ndut[splitter_b]
.options reltol=1e-5 abstol=1e-13 vntol=1e-8 method=gear

.control
pre_osdi $OSDI
set num_threads=1
tran 50n 400u 0 50n uic
let ina = @ndut[splitter_a]
let inb = @ndut[splitter_b]
let out = v(out)
linearize ina inb out
set wr_singlescale
set wr_vecnames
wrdata model_core.dat ina inb out
.endc
.end
