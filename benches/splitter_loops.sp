thamax splitter_loops, splitter loop gains, differential and common mode, Tian's method
.param vdd=1.8

vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vref vcm 0 1.0
vsrc src 0 1.0
rsrc src in 10k

* bias
ibias vdd ibias dc 5u pwl(0 0 10u 5u)
xbias vdd 0 ibias nbias ncas pbias pcas vclamp 0 vdd thamax_bias

* trim gates on vcm, where code 0 leaves them
xota vdd 0 sumin sumref otap otan vcm cmfb cmctl nbias ncas pbias pcas vcm vcm vcm vcm 0 vdd thamax_splitter_ota
xres in vcm sumin sumref outp outn 0 thamax_splitter_res

* differential probes at the OTA outputs, driven in antiphase
vdmp otap outp dc 0 ac 1
vdmn otan outn dc 0 ac 1 180
idmp 0 otap dc 0 ac 0
idmn 0 otan dc 0 ac 0 180

* CM loop broken between the CMFB output and the node it controls
* The break sits there because only the CM loop passes through it, so the differential loop
* stays closed and undisturbed while the CM return ratio is measured.
vcmb cmfb cmctl dc 0 ac 0
icmb 0 cmfb dc 0 ac 0

* the core as load, its followers closed on out
xcore vdd 0 outp outn out out out nbias vclamp pcas vdd vdd thamax_core
cload out 0 10p

.options reltol=1e-5 abstol=1e-13 vntol=1e-8

.control
set num_threads=1

* operating point from a transient
* A plain op falls into false states of the poly resistors, so the deck settles from a
* supply ramp and sources a copy of itself whose nodesets are the settled voltages.
save all
tran 50n 60u 59.9u 50n uic
set filetype=ascii
write settled.raw
shell python3 $ROOT/benches/nodesets.py run.sp settled.raw 60e-6 settled.sp
source settled.sp
op

* state check
let splitter_cm_mv = 1000*((v(outp) + v(outn))/2 - v(vcm))
print splitter_cm_mv
if abs(splitter_cm_mv) < 10
ac dec 20 1 1g

alter @vdmp[acmag]=0
alter @vdmn[acmag]=0
alter @idmp[acmag]=1
alter @idmn[acmag]=1
ac dec 20 1 1g

alter @idmp[acmag]=0
alter @idmn[acmag]=0
alter @vcmb[acmag]=1
ac dec 20 1 1g

alter @vcmb[acmag]=0
alter @icmb[acmag]=1
ac dec 20 1 1g

* differential return ratio from the half-circuit quantities
let vdm1 = (ac1.v(otap) - ac1.v(otan))/2
let idm1 = (ac1.i(vdmp) - ac1.i(vdmn))/2
let vdm2 = (ac2.v(otap) - ac2.v(otan))/2
let idm2 = (ac2.i(vdmp) - ac2.i(vdmn))/2
let tdm = -1/(1 - 1/(2*(idm1*vdm2 - vdm1*idm2) + vdm1 + idm2))
let dm_db = db(tdm)
let dm_margin = 180 + 180/pi*ph(tdm)
let dm_margin = dm_margin - 360*(dm_margin gt 180)

* common-mode return ratio
* Its phase starts at 180 deg. The output CM also returns through Rf to the pair and the tail's
* output resistance, a positive loop of gain above one at dc that is gone well before crossover,
* so we fold the phase into (-180, 180] instead of unwrapping it.
let vcm1 = ac3.v(cmfb)
let icm1 = ac3.i(vcmb)
let vcm2 = ac4.v(cmfb)
let icm2 = ac4.i(vcmb)
let tcm = -1/(1 - 1/(2*(icm1*vcm2 - vcm1*icm2) + vcm1 + icm2))
let cm_db = db(tcm)
let cm_margin = 180 + 180/pi*ph(tcm)
let cm_margin = cm_margin - 360*(cm_margin gt 180)

* no crossing, no number
meas ac dm_pm_deg find dm_margin when dm_db=0
meas ac cm_pm_deg find cm_margin when cm_db=0
meas ac dm_cross_hz when dm_db=0
meas ac cm_cross_hz when cm_db=0
let dm_dc_db = dm_db[0]
let cm_dc_db = cm_db[0]
print dm_dc_db cm_dc_db
else
  echo "splitter common mode more than 10 mV from vcm, no margins"
end
.endc
.end
