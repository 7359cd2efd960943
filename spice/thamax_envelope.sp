* thamax_envelope, 10 Hz and 1 kHz envelope filter with its buffer

.subckt thamax_envelope_buffer vdd vss in fb out nbias pcas envp envn pd_n

* tails
* Both tails are stacks of the same 1 um fingers, so the trim tail is 2/12 of the input tail.
xtail tail nbias tail_mid vss sky130_fd_pr__nfet_01v8 w=12 l=20 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06 $ near 0.65 uA at tt with xtail_low
xtail_low tail_mid nbias tail_src vss sky130_fd_pr__nfet_01v8 w=12 l=20 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06 $ 20 um is the longest bin
xtail_trim trim_tail nbias trim_mid vss sky130_fd_pr__nfet_01v8 w=2 l=20 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ two fingers of xtail
xtail_trim_low trim_mid nbias tail_src vss sky130_fd_pr__nfet_01v8 w=2 l=20 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ as xtail_trim
xtail_on tail_src pd_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 1 mV on

* input pair
xpair_in first in tail vss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 320 um2 for matching, weak inversion for gm
xpair_fb mirror fb tail vss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as xpair_in

* trim pair
xtrim_p first envp trim_tail vss sky130_fd_pr__nfet_01v8 w=6.67 l=8 ad=1.9343 as=1.9343 pd=13.92 ps=13.92 $ 2/12 of xpair_in at its density, so near 2/12 of its gm
xtrim_n mirror envn trim_tail vss sky130_fd_pr__nfet_01v8 w=6.67 l=8 ad=1.9343 as=1.9343 pd=13.92 ps=13.92 $ as xtrim_p

* mirror load with wide-swing cascodes
* The mirror is short and in deep weak inversion, so its VSG leaves the input pair
* room at the top of the swing at slow_cold. The cascodes hold both load devices at
* the same VSD, because the first-stage node sits at xdrive's VSG, not the mirror's.
xload_diode mirror_src mirror vdd vdd sky130_fd_pr__pfet_01v8 w=560 l=0.5 nf=56 ad=81.2 as=84.1 pd=576.24 ps=596.82 $ 280 um2 for the offset share
xload_out first_src mirror vdd vdd sky130_fd_pr__pfet_01v8 w=560 l=0.5 nf=56 ad=81.2 as=84.1 pd=576.24 ps=596.82 $ as xload_diode
xcasc_diode mirror pcas mirror_src vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ near pcas's density
xcasc_out first pcas first_src vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xcasc_diode

* output stage and compensation
xdrive out first vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ short, so its VSG follows the mirror's at 60 times the density
xsink out nbias sink_src vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.9 uA at 1.25 uA/um
xsink_on sink_src pd_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 3 mV on
xzero first zero vss sky130_fd_pr__res_xhigh_po w=1 l=24 $ 50 kOhm, near 2/gm of xdrive
xcomp zero out sky130_fd_pr__cap_mim_m3_1 w=55 l=55 $ 6 pF

* power-down
* The first-stage node is pulled to vdd, so xdrive is off even while nbias has not yet fallen.
xoff_drive first pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, so it leaks little into the first-stage node

.ends thamax_envelope_buffer

.subckt thamax_envelope vdd vss out vcm env nbias ncas pbias pcas envp envn env_fast pd pd_n

* R1, one segment
xr1 out tap vss sky130_fd_pr__res_xhigh_po w=0.35 l=207.5 $ 1.53 MOhm, so the 1 kHz mode stays in its window with the resistor coefficient applied

* R2, 99 strips
* R2 is drawn as 99 strips of 217 um in series. It is simulated as one device of their summed
* length, which the kit's model reads alike (body by length, one mismatch draw over the whole
* area, heads 0.01 % of the body), because 99 instances doubled every whole-circuit run.
xr2 tap filter vss sky130_fd_pr__res_xhigh_po w=0.35 l=21483 $ 158.4 MOhm, 99 x 217 um

* filter capacitor, MIM on both metal levels
xc1 filter vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF
xc2 filter vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc3 filter vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc4 filter vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc5 filter vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc6 filter vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc7 filter vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc8 filter vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc9 filter vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc10 filter vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc11 filter vss sky130_fd_pr__cap_mim_m3_2 w=50 l=50 $ 5 pF, stacked over xc1
xc12 filter vss sky130_fd_pr__cap_mim_m3_2 w=50 l=50
xc13 filter vss sky130_fd_pr__cap_mim_m3_2 w=50 l=50
xc14 filter vss sky130_fd_pr__cap_mim_m3_2 w=50 l=50
xc15 filter vss sky130_fd_pr__cap_mim_m3_2 w=50 l=50
xc16 filter vss sky130_fd_pr__cap_mim_m3_2 w=50 l=50
xc17 filter vss sky130_fd_pr__cap_mim_m3_2 w=50 l=50
xc18 filter vss sky130_fd_pr__cap_mim_m3_2 w=50 l=50
xc19 filter vss sky130_fd_pr__cap_mim_m3_2 w=50 l=50
xc20 filter vss sky130_fd_pr__cap_mim_m3_2 w=50 l=50

* fast-mode T-switch across R2
* Open, its middle node is held on env, so the device on the filter node sees only the
* buffer's offset across it. Every well is on env for the same reason. The leakage of
* xfast_tap lands on tap, where a pA moves env by 1.6 uV only.
xfast_inv_p fast_n env_fast vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfast_inv_n fast_n env_fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfast_tap tap fast_n middle env sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tens of kOhm on, against R1's 1.6 MOhm
xfast_filter filter fast_n middle env sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xfast_tap
xhold_middle middle env_fast env env sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the middle node on env in the 10 Hz mode

* buffer
xbuf vdd vss filter env env nbias pcas envp envn pd_n thamax_envelope_buffer

* power-down pull-downs
xpd_env env pd vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ about 100 kOhm on, femtoamperes off; at W = 0.42 the ss card has a negative pclm
xpd_out out pd vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ as xpd_env

.ends thamax_envelope
