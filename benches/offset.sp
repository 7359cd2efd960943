thamax offset, whole circuit at dc, x = +20 and -20 mV
.param vdd=1.8
.include $ROOT/spice/thamax.sp

* The supply ramps up from 0 and the run starts from all nodes at 0, which is more
* robust than an operating point with this many poly resistors.
vsup vdd 0 pwl(0 0 10u {vdd})
vref vcm 0 1.0
* The splitter's slow CM correction settles within about 60 us, so each window ends a
* plateau that starts 90 us in.
vsrc src 0 pwl(0 1.02 100u 1.02 101u 0.98 150u 0.98)
rsrc src in 10k
ibias vdd ibias pwl(0 0 10u 5u)
* trim, hold, mode and power-down pins low, each through 1 kOhm
vpins pins 0 pwl(0 0 10n 0)
rdm6 pins dm6 1k
rdm5 pins dm5 1k
rdm4 pins dm4 1k
rdm3 pins dm3 1k
rdm2 pins dm2 1k
rdm1 pins dm1 1k
rdm0 pins dm0 1k
rcm6 pins cm6 1k
rcm5 pins cm5 1k
rcm4 pins cm4 1k
rcm3 pins cm3 1k
rcm2 pins cm2 1k
rcm1 pins cm1 1k
rcm0 pins cm0 1k
renv6 pins env6 1k
renv5 pins env5 1k
renv4 pins env4 1k
renv3 pins env3 1k
renv2 pins env2 1k
renv1 pins env1 1k
renv0 pins env0 1k
rhold_a pins hold_a 1k
rhold_b pins hold_b 1k
renv_fast pins env_fast 1k
rpd pins pd 1k
xdut vdd 0 in vcm ibias out env dm6 dm5 dm4 dm3 dm2 dm1 dm0 cm6 cm5 cm4 cm3 cm2 cm1 cm0
+ env6 env5 env4 env3 env2 env1 env0 hold_a hold_b env_fast pd thamax
cload out 0 10p
cenv env 0 10p

.options reltol=1e-5 abstol=1e-13 vntol=1e-8 method=gear
.save v(vcm) v(out) v(xdut.outp) v(xdut.outn)

.control
set num_threads=1
tran 20n 150u 0 1u uic
meas tran vcm_dc avg v(vcm) from=90u to=150u
meas tran out_high avg v(out) from=90u to=100u
meas tran out_low avg v(out) from=140u to=150u
meas tran outp_high avg v(xdut.outp) from=90u to=100u
meas tran outn_high avg v(xdut.outn) from=90u to=100u
meas tran outp_low avg v(xdut.outp) from=140u to=150u
meas tran outn_low avg v(xdut.outn) from=140u to=150u
let path_offset_mv = 1000*(out_high - out_low)
let core_offset_mv = 1000*((out_high - outp_high) - (out_low - outn_low))
let splitter_offset_mv = 1000*(outp_high - outn_low)

* common offset and dc balance
* x is +/-20 mV at the source, so the splitter's gain a side, measured here, takes the
* signal out of the mean of out and leaves the common offset c of both paths.
let gain_p = (outp_high - outp_low)/0.04
let gain_n = (outn_low - outn_high)/0.04
let common_offset_mv = 1000*((out_high + out_low)/2 - vcm_dc - 0.01*(gain_p + gain_n))
let balance_dc_pct = 100*(gain_p/gain_n - 1)

let cm_error = (v(xdut.outp) + v(xdut.outn))/2 - v(vcm)
meas tran cm_high avg cm_error from=90u to=100u
meas tran cm_low avg cm_error from=140u to=150u
let splitter_cm_mv = 1000*cm_high
if abs(cm_low) > abs(cm_high)
  let splitter_cm_mv = 1000*cm_low
end
print path_offset_mv core_offset_mv splitter_offset_mv splitter_cm_mv common_offset_mv balance_dc_pct
.endc
.end
