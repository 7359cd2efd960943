thamax splitter_loops, splitter loop gains, differential and common mode, Tian's method
.param vdd=1.8

vsup vdd 0 {vdd}
vref vcm 0 1.0
vsrc src 0 1.0
rsrc src in 10k

* bias
ibias vdd ibias 5u
xbias vdd 0 ibias nbias ncas pbias pcas vclamp thamax_bias

xota vdd 0 sumin sumref otap otan vcm cmfb cmctl nbias ncas pbias pcas thamax_splitter_ota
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
xcore vdd 0 outp outn out out out nbias vclamp pcas thamax_core
cload out 0 10p

.options reltol=1e-5 abstol=1e-13 vntol=1e-8

* starting guess, so the operating point does not fall into a false state of the poly resistors
* Each guess is fitted in vdd through three points, since every corner here has its own vdd.
* The splitter's and the bias's points are their voltages measured at tt, slow_cold and
* fast_hot, and the core's are estimates from its own operating points.
.nodeset v(outp)=1.000 v(outn)=1.000 v(sumin)=1.000 v(sumref)=1.000
.nodeset v(cmfb)={0.709+0.125*(vdd-1.8)-0.413*(vdd-1.8)*(vdd-1.8)} v(xota.firstp)={0.685-0.261*(vdd-1.8)-0.047*(vdd-1.8)*(vdd-1.8)} v(xota.firstn)={0.685-0.261*(vdd-1.8)-0.047*(vdd-1.8)*(vdd-1.8)} v(xota.foldp)={1.479+0.970*(vdd-1.8)-0.023*(vdd-1.8)*(vdd-1.8)}
.nodeset v(xota.foldn)={1.479+0.970*(vdd-1.8)-0.023*(vdd-1.8)*(vdd-1.8)} v(xota.tail)={0.427+0.307*(vdd-1.8)+0.119*(vdd-1.8)*(vdd-1.8)} v(xota.sinkp)={0.247-0.015*(vdd-1.8)+0.005*(vdd-1.8)*(vdd-1.8)} v(xota.sinkn)={0.247-0.015*(vdd-1.8)+0.005*(vdd-1.8)*(vdd-1.8)}
.nodeset v(xota.cmsense)=1.000 v(xota.cmtail)={0.375+0.209*(vdd-1.8)+0.055*(vdd-1.8)*(vdd-1.8)} v(xota.cmdref)={0.772+1.506*(vdd-1.8)+0.265*(vdd-1.8)*(vdd-1.8)} v(xota.cmdsen)={0.772+1.507*(vdd-1.8)+0.264*(vdd-1.8)*(vdd-1.8)}
.nodeset v(xota.cmnmir)={0.736-0.106*(vdd-1.8)+0.019*(vdd-1.8)*(vdd-1.8)} v(xota.pgate)={0.437+1.347*(vdd-1.8)+0.231*(vdd-1.8)*(vdd-1.8)} v(xota.ngate)={0.800-0.113*(vdd-1.8)+0.001*(vdd-1.8)*(vdd-1.8)} v(xota.cmzero)={0.709+0.125*(vdd-1.8)-0.413*(vdd-1.8)*(vdd-1.8)}
.nodeset v(xota.millp)={0.685-0.261*(vdd-1.8)-0.047*(vdd-1.8)*(vdd-1.8)} v(xota.milln)={0.685-0.261*(vdd-1.8)-0.047*(vdd-1.8)*(vdd-1.8)} v(xota.foldpmid)={1.720+0.960*(vdd-1.8)-0.009*(vdd-1.8)*(vdd-1.8)} v(xota.foldnmid)={1.720+0.960*(vdd-1.8)-0.009*(vdd-1.8)*(vdd-1.8)}
.nodeset v(xota.pgatemid)={1.717+0.958*(vdd-1.8)-0.012*(vdd-1.8)*(vdd-1.8)} v(xota.ngatesrc)={1.717+0.956*(vdd-1.8)-0.012*(vdd-1.8)*(vdd-1.8)} v(xota.sinkpmid)={0.069+0.045*(vdd-1.8)-0.001*(vdd-1.8)*(vdd-1.8)} v(xota.sinknmid)={0.069+0.045*(vdd-1.8)-0.001*(vdd-1.8)*(vdd-1.8)}
.nodeset v(xota.ngatemid)={0.070+0.058*(vdd-1.8)+0.028*(vdd-1.8)*(vdd-1.8)} v(nbias)={0.673-0.242*(vdd-1.8)-0.046*(vdd-1.8)*(vdd-1.8)} v(ncas)={0.981-0.278*(vdd-1.8)-0.494*(vdd-1.8)*(vdd-1.8)} v(pbias)={0.688+1.517*(vdd-1.8)+0.278*(vdd-1.8)*(vdd-1.8)}
.nodeset v(pcas)={0.382+1.531*(vdd-1.8)+0.725*(vdd-1.8)*(vdd-1.8)} v(vclamp)={0.730+1.417*(vdd-1.8)+0.154*(vdd-1.8)*(vdd-1.8)} v(ibias)={0.673-0.242*(vdd-1.8)-0.046*(vdd-1.8)*(vdd-1.8)} v(out)=1.000
.nodeset v(xcore.xa.first)={0.870+1.594*(vdd-1.8)-0.216*(vdd-1.8)*(vdd-1.8)} v(xcore.xb.first)={0.870+1.594*(vdd-1.8)-0.216*(vdd-1.8)*(vdd-1.8)} v(xcore.xa.mirror)={0.837+1.564*(vdd-1.8)+0.046*(vdd-1.8)*(vdd-1.8)} v(xcore.xb.mirror)={0.837+1.564*(vdd-1.8)+0.046*(vdd-1.8)*(vdd-1.8)}
.nodeset v(xcore.xa.tail)={0.390+0.278*(vdd-1.8)+0.309*(vdd-1.8)*(vdd-1.8)} v(xcore.xb.tail)={0.390+0.278*(vdd-1.8)+0.309*(vdd-1.8)*(vdd-1.8)} v(otap)=1.000 v(otan)=1.000
.nodeset v(cmctl)={0.709+0.125*(vdd-1.8)-0.413*(vdd-1.8)*(vdd-1.8)}

.control
set num_threads=1
op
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
.endc
.end
