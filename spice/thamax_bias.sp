* thamax bias distribution
.subckt thamax_bias vdd vss ibias nbias ncas pbias pcas vclamp pdh pdn

* reference diode
* The drain resistor holds the reference at about 0.3 V, between a cascoded sink's
* 0.25 V and a plain sink's higher drain, to split the DIBL error. A cascode here would
* need ncas first, and the reference current would then have no path at power-up.
xr_ref    ibias  nref  vss  sky130_fd_pr__res_xhigh_po w=1 l=34 ; 72 kOhm, 0.36 V at 5 uA
xmn_ref   nref   ibias vss  vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 5 uA at the unit 1.25 uA/um

* nbias output
* The link carries no DC current. It separates the two pins and filters kickback from
* the users' gates.
xr_nbias  ibias nbias vss sky130_fd_pr__res_xhigh_po w=1 l=10 ; 20 kOhm, no DC current

* pcas leg
* The resistor sets the users' PMOS source VSD, and the diode below it has the
* user cascode's density and body bias.
xr_pcas   vdd   pcs  vss sky130_fd_pr__res_xhigh_po w=1 l=50 ; 100 kOhm, 0.25 V at 2.5 uA
xmp_pcas  pcas  pcas pcs  vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 0.5 uA/um as a user cascode
xmn_pcas  pcas  ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2.5 uA sink

* pbias leg, wide-swing PMOS diode
* The reference pair uses the contract's W = 10 unit, because the kit's pfet current
* density falls by about 14% from W = 5 to W = 10.
xmp_pb    px    pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; unit 0.5 uA/um at VSD 0.25 V
xmp_pbc   pbias pcas  px  vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; holds xmp_pb at 0.25 V
xmn_pbc   pbias ncas  pbn vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; keeps the sink at 0.25 V against DIBL
xmn_pb    pbn   ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 5 uA unit sink

* ncas leg
* The source copies the pcas leg through a matched resistor and pfet, so ncas depends
* on nbias alone and no loop can hold a zero-current state. The diode sits on a 0.25 V
* drop and so carries the user cascode's VGS with its body effect.
xr_ncsrc  vdd   pys  vss sky130_fd_pr__res_xhigh_po w=1 l=50 ; degeneration matched to xr_pcas
xmp_nc    ncas  pcas pys  vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; copy of xmp_pcas
xmn_nc    ncas  ncas ncs  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1.25 uA/um as a user cascode
xr_ncas   ncs   vss  vss  sky130_fd_pr__res_xhigh_po w=1 l=50 ; 100 kOhm, 0.25 V at 2.5 uA

* clamp reference leg
* vclamp biases the reference sources of the core's current-steering clamps, so it is
* a pbias-type line of its own that keeps clamp kickback off the splitter.
xclamp_sink  vclamp nbias  vss vss sky130_fd_pr__nfet_01v8 w=1   l=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 ; 1.25 uA from nbias
xclamp_diode vclamp vclamp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 0.5 uA/um, the density of the core's clamp reference

* power-down
* Every line goes to the rail that turns its users off. ibias is railed too, because the
* reference that feeds it may float rather than stop. Off, each switch leaks a few pA into a
* line that carries microamperes.
xpd_ibias  ibias  pdh vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_nbias  nbias  pdh vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_ncas   ncas   pdh vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_pbias  pbias  pdn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_pcas   pcas   pdn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_vclamp vclamp pdn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
cw_nbias  nbias  vss 50f ; wire estimate, runs to splitter and core
cw_ncas   ncas   vss 30f ; wire estimate
cw_pbias  pbias  vdd 30f ; wire estimate
cw_pcas   pcas   vdd 30f ; wire estimate
cw_vclamp vclamp vss 20f ; wire estimate, runs to the core

.ends thamax_bias
