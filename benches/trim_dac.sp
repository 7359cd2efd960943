thamax trim_dac, the three trim DACs stepped through every code from -63 to +63
.param vdd=1.8
.include $ROOT/spice/thamax_bias.sp

vsup vdd 0 pwl(0 0 10u {vdd})
vref vcm 0 1.0
ibias vdd ibias pwl(0 0 10u 5u)
xbias vdd 0 ibias nbias ncas pbias pcas vclamp 0 vdd thamax_bias

* codes -63 to +63 in sign-magnitude order, 1 us each from 20 us, after the supply ramp;
* code -63 rises with the supply
vb6 b6 0 pwl(0 0 10u {vdd} 83u {vdd} 83.01u 0)
vb5 b5 0 pwl(0 0 10u {vdd} 52u {vdd} 52.01u 0 115u 0 115.01u {vdd})
vb4 b4 0 pwl(0 0 10u {vdd} 36u {vdd} 36.01u 0 52u 0 52.01u {vdd} 68u {vdd} 68.01u 0 99u 0
+ 99.01u {vdd} 115u {vdd} 115.01u 0 131u 0 131.01u {vdd})
vb3 b3 0 pwl(0 0 10u {vdd} 28u {vdd} 28.01u 0 36u 0 36.01u {vdd} 44u {vdd} 44.01u 0 52u 0
+ 52.01u {vdd} 60u {vdd} 60.01u 0 68u 0 68.01u {vdd} 76u {vdd} 76.01u 0 91u 0 91.01u {vdd}
+ 99u {vdd} 99.01u 0 107u 0 107.01u {vdd} 115u {vdd} 115.01u 0 123u 0 123.01u {vdd} 131u {vdd}
+ 131.01u 0 139u 0 139.01u {vdd})
vb2 b2 0 pwl(0 0 10u {vdd} 24u {vdd} 24.01u 0 28u 0 28.01u {vdd} 32u {vdd} 32.01u 0 36u 0
+ 36.01u {vdd} 40u {vdd} 40.01u 0 44u 0 44.01u {vdd} 48u {vdd} 48.01u 0 52u 0 52.01u {vdd} 56u {vdd}
+ 56.01u 0 60u 0 60.01u {vdd} 64u {vdd} 64.01u 0 68u 0 68.01u {vdd} 72u {vdd} 72.01u 0 76u 0
+ 76.01u {vdd} 80u {vdd} 80.01u 0 87u 0 87.01u {vdd} 91u {vdd} 91.01u 0 95u 0 95.01u {vdd}
+ 99u {vdd} 99.01u 0 103u 0 103.01u {vdd} 107u {vdd} 107.01u 0 111u 0 111.01u {vdd} 115u {vdd}
+ 115.01u 0 119u 0 119.01u {vdd} 123u {vdd} 123.01u 0 127u 0 127.01u {vdd} 131u {vdd} 131.01u 0
+ 135u 0 135.01u {vdd} 139u {vdd} 139.01u 0 143u 0 143.01u {vdd})
vb1 b1 0 pwl(0 0 10u {vdd} 22u {vdd} 22.01u 0 24u 0 24.01u {vdd} 26u {vdd} 26.01u 0 28u 0
+ 28.01u {vdd} 30u {vdd} 30.01u 0 32u 0 32.01u {vdd} 34u {vdd} 34.01u 0 36u 0 36.01u {vdd} 38u {vdd}
+ 38.01u 0 40u 0 40.01u {vdd} 42u {vdd} 42.01u 0 44u 0 44.01u {vdd} 46u {vdd} 46.01u 0 48u 0
+ 48.01u {vdd} 50u {vdd} 50.01u 0 52u 0 52.01u {vdd} 54u {vdd} 54.01u 0 56u 0 56.01u {vdd} 58u {vdd}
+ 58.01u 0 60u 0 60.01u {vdd} 62u {vdd} 62.01u 0 64u 0 64.01u {vdd} 66u {vdd} 66.01u 0 68u 0
+ 68.01u {vdd} 70u {vdd} 70.01u 0 72u 0 72.01u {vdd} 74u {vdd} 74.01u 0 76u 0 76.01u {vdd}
+ 78u {vdd} 78.01u 0 80u 0 80.01u {vdd} 82u {vdd} 82.01u 0 85u 0 85.01u {vdd} 87u {vdd}
+ 87.01u 0 89u 0 89.01u {vdd} 91u {vdd} 91.01u 0 93u 0 93.01u {vdd} 95u {vdd} 95.01u 0
+ 97u 0 97.01u {vdd} 99u {vdd} 99.01u 0 101u 0 101.01u {vdd} 103u {vdd} 103.01u 0 105u 0
+ 105.01u {vdd} 107u {vdd} 107.01u 0 109u 0 109.01u {vdd} 111u {vdd} 111.01u 0 113u 0 113.01u {vdd}
+ 115u {vdd} 115.01u 0 117u 0 117.01u {vdd} 119u {vdd} 119.01u 0 121u 0 121.01u {vdd} 123u {vdd}
+ 123.01u 0 125u 0 125.01u {vdd} 127u {vdd} 127.01u 0 129u 0 129.01u {vdd} 131u {vdd} 131.01u 0
+ 133u 0 133.01u {vdd} 135u {vdd} 135.01u 0 137u 0 137.01u {vdd} 139u {vdd} 139.01u 0 141u 0
+ 141.01u {vdd} 143u {vdd} 143.01u 0 145u 0 145.01u {vdd})
vb0 b0 0 pwl(0 0 10u {vdd} 21u {vdd} 21.01u 0 22u 0 22.01u {vdd} 23u {vdd} 23.01u 0 24u 0
+ 24.01u {vdd} 25u {vdd} 25.01u 0 26u 0 26.01u {vdd} 27u {vdd} 27.01u 0 28u 0 28.01u {vdd} 29u {vdd}
+ 29.01u 0 30u 0 30.01u {vdd} 31u {vdd} 31.01u 0 32u 0 32.01u {vdd} 33u {vdd} 33.01u 0 34u 0
+ 34.01u {vdd} 35u {vdd} 35.01u 0 36u 0 36.01u {vdd} 37u {vdd} 37.01u 0 38u 0 38.01u {vdd} 39u {vdd}
+ 39.01u 0 40u 0 40.01u {vdd} 41u {vdd} 41.01u 0 42u 0 42.01u {vdd} 43u {vdd} 43.01u 0 44u 0
+ 44.01u {vdd} 45u {vdd} 45.01u 0 46u 0 46.01u {vdd} 47u {vdd} 47.01u 0 48u 0 48.01u {vdd} 49u {vdd}
+ 49.01u 0 50u 0 50.01u {vdd} 51u {vdd} 51.01u 0 52u 0 52.01u {vdd} 53u {vdd} 53.01u 0 54u 0
+ 54.01u {vdd} 55u {vdd} 55.01u 0 56u 0 56.01u {vdd} 57u {vdd} 57.01u 0 58u 0 58.01u {vdd} 59u {vdd}
+ 59.01u 0 60u 0 60.01u {vdd} 61u {vdd} 61.01u 0 62u 0 62.01u {vdd} 63u {vdd} 63.01u 0 64u 0
+ 64.01u {vdd} 65u {vdd} 65.01u 0 66u 0 66.01u {vdd} 67u {vdd} 67.01u 0 68u 0 68.01u {vdd}
+ 69u {vdd} 69.01u 0 70u 0 70.01u {vdd} 71u {vdd} 71.01u 0 72u 0 72.01u {vdd} 73u {vdd}
+ 73.01u 0 74u 0 74.01u {vdd} 75u {vdd} 75.01u 0 76u 0 76.01u {vdd} 77u {vdd} 77.01u 0
+ 78u 0 78.01u {vdd} 79u {vdd} 79.01u 0 80u 0 80.01u {vdd} 81u {vdd} 81.01u 0 82u 0
+ 82.01u {vdd} 83u {vdd} 83.01u 0 84u 0 84.01u {vdd} 85u {vdd} 85.01u 0 86u 0 86.01u {vdd}
+ 87u {vdd} 87.01u 0 88u 0 88.01u {vdd} 89u {vdd} 89.01u 0 90u 0 90.01u {vdd} 91u {vdd}
+ 91.01u 0 92u 0 92.01u {vdd} 93u {vdd} 93.01u 0 94u 0 94.01u {vdd} 95u {vdd} 95.01u 0
+ 96u 0 96.01u {vdd} 97u {vdd} 97.01u 0 98u 0 98.01u {vdd} 99u {vdd} 99.01u 0 100u 0
+ 100.01u {vdd} 101u {vdd} 101.01u 0 102u 0 102.01u {vdd} 103u {vdd} 103.01u 0 104u 0 104.01u {vdd}
+ 105u {vdd} 105.01u 0 106u 0 106.01u {vdd} 107u {vdd} 107.01u 0 108u 0 108.01u {vdd} 109u {vdd}
+ 109.01u 0 110u 0 110.01u {vdd} 111u {vdd} 111.01u 0 112u 0 112.01u {vdd} 113u {vdd} 113.01u 0
+ 114u 0 114.01u {vdd} 115u {vdd} 115.01u 0 116u 0 116.01u {vdd} 117u {vdd} 117.01u 0 118u 0
+ 118.01u {vdd} 119u {vdd} 119.01u 0 120u 0 120.01u {vdd} 121u {vdd} 121.01u 0 122u 0 122.01u {vdd}
+ 123u {vdd} 123.01u 0 124u 0 124.01u {vdd} 125u {vdd} 125.01u 0 126u 0 126.01u {vdd} 127u {vdd}
+ 127.01u 0 128u 0 128.01u {vdd} 129u {vdd} 129.01u 0 130u 0 130.01u {vdd} 131u {vdd} 131.01u 0
+ 132u 0 132.01u {vdd} 133u {vdd} 133.01u 0 134u 0 134.01u {vdd} 135u {vdd} 135.01u 0 136u 0
+ 136.01u {vdd} 137u {vdd} 137.01u 0 138u 0 138.01u {vdd} 139u {vdd} 139.01u 0 140u 0 140.01u {vdd}
+ 141u {vdd} 141.01u 0 142u 0 142.01u {vdd} 143u {vdd} 143.01u 0 144u 0 144.01u {vdd} 145u {vdd}
+ 145.01u 0 146u 0 146.01u {vdd})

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
tran 10n 147u 0 50n uic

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
  let index = floor((20u + 1u*k + 0.95u)/10n + 0.5)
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
