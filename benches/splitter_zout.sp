thamax splitter_zout, closed-loop output impedance of outp, the drive that core_alone models
.param vdd=1.8
.include $ROOT/spice/thamax.sp

vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vref vcm 0 1.0
vsrc src 0 1.05
rsrc src in 10k
ibias vdd ib dc 5u pwl(0 0 10u 5u)
xbias vdd 0 ib nbias ncas pbias pcas vclamp 0 vdd thamax_bias
* trim gates on vcm, where code 0 leaves them
xsplit vdd 0 in vcm outp outn nbias ncas pbias pcas vcm vcm vcm vcm 0 vdd thamax_splitter
iinj 0 outp dc 0 ac 1

.options reltol=1e-5 abstol=1e-13 vntol=1e-8 method=gear

.control
set num_threads=1

* operating point from a transient, as in core_loops
save all
tran 50n 60u 59.9u 50n uic
set filetype=ascii
write settled.raw
shell python3 $ROOT/benches/nodesets.py run.sp settled.raw 60e-6 settled.sp
source settled.sp

op
let outp_v = v(outp)
print outp_v
ac dec 20 10 100meg
let zout = mag(v(outp))
let zout_deg = 180/pi*cph(v(outp))
meas ac zout_dc_ohm find zout at=10
meas ac zout_100k_ohm find zout at=100k
meas ac zout_1meg_ohm find zout at=1meg
meas ac zout_1meg_deg find zout_deg at=1meg
meas ac zout_10meg_ohm find zout at=10meg
.endc
.end
