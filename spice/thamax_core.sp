* thamax_core: winner-takes-all pair of NMOS-input Miller followers on one output

.subckt thamax_follower vdd vss in fb out nbias vclamp pcas hold_n

* tail and input pair
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1.44 l=1 ad=0.4176 as=0.4176 pd=3.46 ps=3.46 ; 1.8 uA at 1.25 uA/um, GBW set against p2, which the long xdrive's low gds no longer lifts
xpair_in first in tail vss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; 320 um2 for matching, weak inversion for gm
xpair_fb mirror fb tail vss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; as xpair_in

* mirror load with wide-swing cascodes
* The mirror runs in deep weak inversion so that it sits below the short output device in
* VSG. The cascodes on pcas hold both mirror devices at the same VSD, because the output
* side's drain would otherwise follow the first-stage node and give a common offset.
* The pair's two drains still sit at vdd less the mirror's VSG and vdd less the output
* device's VSG, and the pair turns their difference into a common offset of about 4 uV
* per mV. xdrive is drawn at L = 0.18 rather than the shortest L so that its VSG follows
* the mirror's over process and supply, which keeps the two within about 60 mV.
xload_diode mirror_src mirror vdd vdd sky130_fd_pr__pfet_01v8 w=560 l=0.5 nf=56 ad=81.2 as=84.1 pd=576.24 ps=596.82 ; 280 um2 for the offset share, pole near 2 GBW
xload_out first_src mirror vdd vdd sky130_fd_pr__pfet_01v8 w=560 l=0.5 nf=56 ad=81.2 as=84.1 pd=576.24 ps=596.82 ; as xload_diode
xcasc_diode mirror pcas mirror_src vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; weak inversion for a fast source node, 0.3 V on the mirror and 0.22 V left to xcasc_out at fast_hot
xcasc_out first pcas first_src vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as xcasc_diode

* output device and compensation
xdrive out first vdd vdd sky130_fd_pr__pfet_01v8 w=270 l=0.18 nf=30 ad=39.15 as=41.76 pd=278.7 ps=297.28 ; L past the roll-off so its VSG tracks the mirror, 0.9 V at slow_cold full scale
xzero first zero vss sky130_fd_pr__res_xhigh_po w=1.41 l=4.6 ; 6.5 kOhm, zero at 10 GBW at slow_cold with res high
xcomp zero out sky130_fd_pr__cap_mim_m3_1 w=33 l=33 ; 2.2 pF, 0.22 CL

* first-stage clamp
* A PMOS clamp from the first-stage node cannot conduct here, because that node sits
* near 0.9 V and the clamp would need its gate below vss. Instead the node is sunk
* by an NMOS whose current is a fixed reference minus a scaled copy of the output
* device current, so it acts only once the output device is nearly off, and it leaks
* nothing while the output device conducts.
xsense sense first vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.18 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; 1/30 replica of xdrive
xsense_diode sense sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit for the steering ratio
xsteer clampref sense vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; 3.5 x the diode, releases the loser near 8 uA at tt, under the 1:3 share of the sink
xclamp_ref clampref vclamp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 1.25 uA at 0.5 uA/um
xclamp_diode clampref clampref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; takes the reference left over
xclamp first clampref vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 ; 7.5 x the diode, holds the loser at about 0.7 of its release current

* hold switch
* hold_n low pulls the first-stage node to vdd, so this follower's output device is off and
* the other path alone drives out. Off, its leakage into the first-stage node is a common
* offset of I/gm1, so it is long and its drain, on the first-stage node, is the inner one.
xhold first hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; 3.7 mV on at slow_cold under the tail and the clamp, off near 1 pA at fast_hot

.ends thamax_follower

.subckt thamax_core vdd vss ina inb fba fbb out nbias vclamp pcas holda_n holdb_n

* followers
xa vdd vss ina fba out nbias vclamp pcas holda_n thamax_follower
xb vdd vss inb fbb out nbias vclamp pcas holdb_n thamax_follower

* shared sink
xsink out nbias vss vss sky130_fd_pr__nfet_01v8 w=38.4 l=1 nf=4 ad=5.568 as=8.352 pd=39.56 ps=59.34 ; 48 uA at 1.25 uA/um, gm of xdrive for p2

.ends thamax_core
