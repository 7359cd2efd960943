* thamax_core: winner-takes-all pair of NMOS-input Miller followers on one output

.subckt thamax_follower vdd vss in fb out nbias vclamp pcas

* tail and input pair
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; 1.5 uA at 1.25 uA/um, GBW held down against the mirror pole
xpair_in first in tail vss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; 320 um2 for matching, weak inversion for gm
xpair_fb mirror fb tail vss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; as xpair_in

* mirror load with wide-swing cascodes
* The mirror runs in deep weak inversion so that it sits below the short output device in
* VSG. The cascodes on pcas hold both mirror devices at the same VSD, because the output
* side's drain would otherwise follow the first-stage node and give a common offset.
* The pair's two drains still sit at vdd less the mirror's VSG and vdd less the output
* device's VSG, and the pair's gm/gds of about 270 turns their difference into offset,
* so the mirror's VSG is set equal to the output device's at tt. The two do not track
* over process (the short output device moves twice as far), which leaves about
* -0.2 mV at slow_cold and +0.7 mV at fast_hot near vcm.
xload_diode mirror_src mirror vdd vdd sky130_fd_pr__pfet_01v8 w=800 l=0.5 nf=80 ad=116 as=118.9 pd=823.2 ps=843.78 ; 400 um2 for the offset share, L = 0.5 for the VSG of xdrive at tt
xload_out first_src mirror vdd vdd sky130_fd_pr__pfet_01v8 w=800 l=0.5 nf=80 ad=116 as=118.9 pd=823.2 ps=843.78 ; as xload_diode
xcasc_diode mirror pcas mirror_src vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; denser than the pcas diode, so the mirror sits at 0.2 V VSD and xcasc_out keeps 0.15 V at fast_hot
xcasc_out first pcas first_src vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xcasc_diode

* output device and compensation
xdrive out first vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=30 ad=17.4 as=18.56 pd=128.7 ps=137.28 ; shortest L, 0.88 V of VSG at slow_cold full scale
xzero first zero vss sky130_fd_pr__res_xhigh_po w=1.41 l=4.3 ; 6.3 kOhm, zero at 10 GBW at slow_cold with res high
xcomp zero out sky130_fd_pr__cap_mim_m3_1 w=33 l=33 ; 2.2 pF, 0.22 CL

* first-stage clamp
* A PMOS clamp from the first-stage node cannot conduct here, because that node sits
* near 0.9 V and the clamp would need its gate below vss. Instead the node is sunk
* by an NMOS whose current is a fixed reference minus a scaled copy of the output
* device current, so it acts only once the output device is nearly off, and it leaks
* nothing while the output device conducts.
xsense sense first vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1/30 replica of xdrive
xsense_diode sense sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit for the steering ratio
xsteer clampref sense vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8 x the diode, holds the loser's xdrive near 2.4 uA
xclamp_ref clampref vclamp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 1.25 uA at 0.5 uA/um
xclamp_diode clampref clampref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; takes the reference left over
xclamp first clampref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4 x the diode, so the clamp turns fully on within a factor 2 in current

.ends thamax_follower

.subckt thamax_core vdd vss ina inb fba fbb out nbias vclamp pcas

* followers
xa vdd vss ina fba out nbias vclamp pcas thamax_follower
xb vdd vss inb fbb out nbias vclamp pcas thamax_follower

* shared sink
xsink out nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; 40 uA at 1.25 uA/um, gm of xdrive for p2

.ends thamax_core
