thamax trim_dac, the three trim DACs stepped through every code from -63 to +63
.param vdd=1.8
.include $ROOT/spice/thamax_bias.sp

vsup vdd 0 pwl(0 0 10u {vdd})
vref vcm 0 1.0
ibias vdd ibias pwl(0 0 10u 5u)
xbias vdd 0 ibias nbias ncas pbias pcas vclamp 0 vdd thamax_bias

* codes -63 to +63 in sign-magnitude order, 2 us each from 20 us, after the supply ramp;
* code -63 rises with the supply
vb6 b6 0 pwl(0 0 10u {vdd} 146u {vdd} 146.01u 0)
vb5 b5 0 pwl(0 0 10u {vdd} 84u {vdd} 84.01u 0 210u 0 210.01u {vdd})
vb4 b4 0 pwl(0 0 10u {vdd} 52u {vdd} 52.01u 0 84u 0 84.01u {vdd} 116u {vdd} 116.01u 0 178u 0
+ 178.01u {vdd} 210u {vdd} 210.01u 0 242u 0 242.01u {vdd})
vb3 b3 0 pwl(0 0 10u {vdd} 36u {vdd} 36.01u 0 52u 0 52.01u {vdd} 68u {vdd} 68.01u 0 84u 0
+ 84.01u {vdd} 100u {vdd} 100.01u 0 116u 0 116.01u {vdd} 132u {vdd} 132.01u 0 162u 0 162.01u {vdd}
+ 178u {vdd} 178.01u 0 194u 0 194.01u {vdd} 210u {vdd} 210.01u 0 226u 0 226.01u {vdd} 242u {vdd}
+ 242.01u 0 258u 0 258.01u {vdd})
vb2 b2 0 pwl(0 0 10u {vdd} 28u {vdd} 28.01u 0 36u 0 36.01u {vdd} 44u {vdd} 44.01u 0 52u 0
+ 52.01u {vdd} 60u {vdd} 60.01u 0 68u 0 68.01u {vdd} 76u {vdd} 76.01u 0 84u 0 84.01u {vdd} 92u {vdd}
+ 92.01u 0 100u 0 100.01u {vdd} 108u {vdd} 108.01u 0 116u 0 116.01u {vdd} 124u {vdd} 124.01u 0 132u 0
+ 132.01u {vdd} 140u {vdd} 140.01u 0 154u 0 154.01u {vdd} 162u {vdd} 162.01u 0 170u 0 170.01u {vdd}
+ 178u {vdd} 178.01u 0 186u 0 186.01u {vdd} 194u {vdd} 194.01u 0 202u 0 202.01u {vdd} 210u {vdd}
+ 210.01u 0 218u 0 218.01u {vdd} 226u {vdd} 226.01u 0 234u 0 234.01u {vdd} 242u {vdd} 242.01u 0
+ 250u 0 250.01u {vdd} 258u {vdd} 258.01u 0 266u 0 266.01u {vdd})
vb1 b1 0 pwl(0 0 10u {vdd} 24u {vdd} 24.01u 0 28u 0 28.01u {vdd} 32u {vdd} 32.01u 0 36u 0
+ 36.01u {vdd} 40u {vdd} 40.01u 0 44u 0 44.01u {vdd} 48u {vdd} 48.01u 0 52u 0 52.01u {vdd} 56u {vdd}
+ 56.01u 0 60u 0 60.01u {vdd} 64u {vdd} 64.01u 0 68u 0 68.01u {vdd} 72u {vdd} 72.01u 0 76u 0
+ 76.01u {vdd} 80u {vdd} 80.01u 0 84u 0 84.01u {vdd} 88u {vdd} 88.01u 0 92u 0 92.01u {vdd} 96u {vdd}
+ 96.01u 0 100u 0 100.01u {vdd} 104u {vdd} 104.01u 0 108u 0 108.01u {vdd} 112u {vdd} 112.01u 0 116u 0
+ 116.01u {vdd} 120u {vdd} 120.01u 0 124u 0 124.01u {vdd} 128u {vdd} 128.01u 0 132u 0 132.01u {vdd}
+ 136u {vdd} 136.01u 0 140u 0 140.01u {vdd} 144u {vdd} 144.01u 0 150u 0 150.01u {vdd} 154u {vdd}
+ 154.01u 0 158u 0 158.01u {vdd} 162u {vdd} 162.01u 0 166u 0 166.01u {vdd} 170u {vdd} 170.01u 0
+ 174u 0 174.01u {vdd} 178u {vdd} 178.01u 0 182u 0 182.01u {vdd} 186u {vdd} 186.01u 0 190u 0
+ 190.01u {vdd} 194u {vdd} 194.01u 0 198u 0 198.01u {vdd} 202u {vdd} 202.01u 0 206u 0 206.01u {vdd}
+ 210u {vdd} 210.01u 0 214u 0 214.01u {vdd} 218u {vdd} 218.01u 0 222u 0 222.01u {vdd} 226u {vdd}
+ 226.01u 0 230u 0 230.01u {vdd} 234u {vdd} 234.01u 0 238u 0 238.01u {vdd} 242u {vdd} 242.01u 0
+ 246u 0 246.01u {vdd} 250u {vdd} 250.01u 0 254u 0 254.01u {vdd} 258u {vdd} 258.01u 0 262u 0
+ 262.01u {vdd} 266u {vdd} 266.01u 0 270u 0 270.01u {vdd})
vb0 b0 0 pwl(0 0 10u {vdd} 22u {vdd} 22.01u 0 24u 0 24.01u {vdd} 26u {vdd} 26.01u 0 28u 0
+ 28.01u {vdd} 30u {vdd} 30.01u 0 32u 0 32.01u {vdd} 34u {vdd} 34.01u 0 36u 0 36.01u {vdd} 38u {vdd}
+ 38.01u 0 40u 0 40.01u {vdd} 42u {vdd} 42.01u 0 44u 0 44.01u {vdd} 46u {vdd} 46.01u 0 48u 0
+ 48.01u {vdd} 50u {vdd} 50.01u 0 52u 0 52.01u {vdd} 54u {vdd} 54.01u 0 56u 0 56.01u {vdd} 58u {vdd}
+ 58.01u 0 60u 0 60.01u {vdd} 62u {vdd} 62.01u 0 64u 0 64.01u {vdd} 66u {vdd} 66.01u 0 68u 0
+ 68.01u {vdd} 70u {vdd} 70.01u 0 72u 0 72.01u {vdd} 74u {vdd} 74.01u 0 76u 0 76.01u {vdd} 78u {vdd}
+ 78.01u 0 80u 0 80.01u {vdd} 82u {vdd} 82.01u 0 84u 0 84.01u {vdd} 86u {vdd} 86.01u 0 88u 0
+ 88.01u {vdd} 90u {vdd} 90.01u 0 92u 0 92.01u {vdd} 94u {vdd} 94.01u 0 96u 0 96.01u {vdd} 98u {vdd}
+ 98.01u 0 100u 0 100.01u {vdd} 102u {vdd} 102.01u 0 104u 0 104.01u {vdd} 106u {vdd} 106.01u 0 108u 0
+ 108.01u {vdd} 110u {vdd} 110.01u 0 112u 0 112.01u {vdd} 114u {vdd} 114.01u 0 116u 0 116.01u {vdd}
+ 118u {vdd} 118.01u 0 120u 0 120.01u {vdd} 122u {vdd} 122.01u 0 124u 0 124.01u {vdd} 126u {vdd}
+ 126.01u 0 128u 0 128.01u {vdd} 130u {vdd} 130.01u 0 132u 0 132.01u {vdd} 134u {vdd} 134.01u 0
+ 136u 0 136.01u {vdd} 138u {vdd} 138.01u 0 140u 0 140.01u {vdd} 142u {vdd} 142.01u 0 144u 0
+ 144.01u {vdd} 146u {vdd} 146.01u 0 148u 0 148.01u {vdd} 150u {vdd} 150.01u 0 152u 0 152.01u {vdd}
+ 154u {vdd} 154.01u 0 156u 0 156.01u {vdd} 158u {vdd} 158.01u 0 160u 0 160.01u {vdd} 162u {vdd}
+ 162.01u 0 164u 0 164.01u {vdd} 166u {vdd} 166.01u 0 168u 0 168.01u {vdd} 170u {vdd} 170.01u 0
+ 172u 0 172.01u {vdd} 174u {vdd} 174.01u 0 176u 0 176.01u {vdd} 178u {vdd} 178.01u 0 180u 0
+ 180.01u {vdd} 182u {vdd} 182.01u 0 184u 0 184.01u {vdd} 186u {vdd} 186.01u 0 188u 0 188.01u {vdd}
+ 190u {vdd} 190.01u 0 192u 0 192.01u {vdd} 194u {vdd} 194.01u 0 196u 0 196.01u {vdd} 198u {vdd}
+ 198.01u 0 200u 0 200.01u {vdd} 202u {vdd} 202.01u 0 204u 0 204.01u {vdd} 206u {vdd} 206.01u 0
+ 208u 0 208.01u {vdd} 210u {vdd} 210.01u 0 212u 0 212.01u {vdd} 214u {vdd} 214.01u 0 216u 0
+ 216.01u {vdd} 218u {vdd} 218.01u 0 220u 0 220.01u {vdd} 222u {vdd} 222.01u 0 224u 0 224.01u {vdd}
+ 226u {vdd} 226.01u 0 228u 0 228.01u {vdd} 230u {vdd} 230.01u 0 232u 0 232.01u {vdd} 234u {vdd}
+ 234.01u 0 236u 0 236.01u {vdd} 238u {vdd} 238.01u 0 240u 0 240.01u {vdd} 242u {vdd} 242.01u 0
+ 244u 0 244.01u {vdd} 246u {vdd} 246.01u 0 248u 0 248.01u {vdd} 250u {vdd} 250.01u 0 252u 0
+ 252.01u {vdd} 254u {vdd} 254.01u 0 256u 0 256.01u {vdd} 258u {vdd} 258.01u 0 260u 0 260.01u {vdd}
+ 262u {vdd} 262.01u 0 264u 0 264.01u {vdd} 266u {vdd} 266.01u 0 268u 0 268.01u {vdd} 270u {vdd}
+ 270.01u 0 272u 0 272.01u {vdd})

* each pin through 1 kOhm, every DAC on the same code
rdm6 b6 dm6 1k
rdm5 b5 dm5 1k
rdm4 b4 dm4 1k
rdm3 b3 dm3 1k
rdm2 b2 dm2 1k
rdm1 b1 dm1 1k
rdm0 b0 dm0 1k
rcm6 b6 cm6 1k
rcm5 b5 cm5 1k
rcm4 b4 cm4 1k
rcm3 b3 cm3 1k
rcm2 b2 cm2 1k
rcm1 b1 cm1 1k
rcm0 b0 cm0 1k
renv6 b6 env6 1k
renv5 b5 env5 1k
renv4 b4 env4 1k
renv3 b3 env3 1k
renv2 b2 env2 1k
renv1 b1 env1 1k
renv0 b0 env0 1k
vhold hold 0 0
rhold_a hold hold_a 1k
rhold_b hold hold_b 1k
rpd hold pd 1k

xdut vdd 0 vcm nbias pbias dm6 dm5 dm4 dm3 dm2 dm1 dm0 cm6 cm5 cm4 cm3 cm2 cm1 cm0
+ env6 env5 env4 env3 env2 env1 env0 hold_a hold_b pd
+ dmp dmn cmp cmn envp envn holda_n holdb_n pdh pdn thamax_trim
* gate loads of the trim pairs
cdmp dmp 0 1p
cdmn dmn 0 1p
ccmp cmp 0 2p
ccmn cmn 0 2p
cenvp envp 0 1p
cenvn envn 0 1p

.options reltol=1e-5 abstol=1e-14 vntol=1e-8 method=gear
.save v(dmp) v(dmn) v(cmp) v(cmn) v(envp) v(envn)

.control
set num_threads=1
tran 10n 274u 0 50n uic

* each code read 50 ns before the next, on a 10 ns grid
let vtdm = v(dmp) - v(dmn)
let vtcm = v(cmp) - v(cmn)
let vtenv = v(envp) - v(envn)
linearize vtdm vtcm vtenv
let dm = vector(127)
let cm = vector(127)
let env = vector(127)
let k = 0
while k < 127
  let index = floor((20u + 2u*k + 1.95u)/10n + 0.5)
  let dm[k] = vtdm[index]
  let cm[k] = vtcm[index]
  let env[k] = vtenv[index]
  let k = k + 1
end

let dm_steps = dm[1,126] - dm[0,125]
let cm_steps = cm[1,126] - cm[0,125]
let env_steps = env[1,126] - env[0,125]
let dm_min_step_uv = 1e6*vecmin(dm_steps)
let cm_min_step_uv = 1e6*vecmin(cm_steps)
let env_min_step_uv = 1e6*vecmin(env_steps)
let dm_lsb_uv = 1e6*(dm[126] - dm[0])/126
let cm_lsb_uv = 1e6*(cm[126] - cm[0])/126
let env_lsb_uv = 1e6*(env[126] - env[0])/126
let dm_zero_uv = 1e6*dm[63]
let cm_zero_uv = 1e6*cm[63]
let env_zero_uv = 1e6*env[63]
print dm_min_step_uv cm_min_step_uv env_min_step_uv dm_lsb_uv cm_lsb_uv env_lsb_uv dm_zero_uv cm_zero_uv env_zero_uv
.endc
.end
