* thamax_trim, offset trim DACs, the hold gates and the power-down buffer

.subckt thamax_trim_dac vdd vss vcm pbias pdh sign b5 b4 b3 b2 b1 b0 tp tn

* reference into the unit diode
* A stack of four W = 1, L = 1 devices holds its current to pbias's ratio within 3 % over the
* corners, where a single long device drifted by 25 %. The diode is as large as bit 5, so the
* unit line's 25 pF settles with a time constant near 3 us.
xref0 refm1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 250 nA through the stack
xref1 refm2 pbias refm1 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref2 refm3 pbias refm2 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref3 unit pbias refm3 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode unit unit vss vss sky130_fd_pr__nfet_01v8 w=64 l=20 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 32 units, 7.8 nA each

* start-up kick for the unit line
* From the supply ramp the reference alone took about 100 us to charge the unit line. While
* the line is low, xksense is off and xkick pulls the line up. xksense switches 40 to 75 mV
* below the line's working level at every corner, so the kick is off in operation and the
* diode settles the rest.
xkload sense pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ 40 to 65 nA; at W = 0.42 the ss model card has a negative pclm, which plain ngspice refuses
xksense sense unit vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low density, so it switches below the units' VGS
xkinvp kick sense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkinvn kick sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkick unit kick vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a few uA while kick is low
* In power-down pbias sits on vdd and sense would float, and a sense that drifts up turns
* the kick on and feeds the diode. The pull-down holds the kick off, and on leaving pd the
* line starts low, so the kick brings it up as from the supply ramp.
xkpd sense pdh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ far below xkload's pull when off

* binary units, W = 2 um and L = 20 um a unit
* 40 um2 a unit gives a current sigma near 1.6 %, so the carry into bit 5 (63 units) has a
* DNL sigma near 0.13 LSB. Every unit conducts at every code and a PMOS pair steers its drain
* to the sum or to vcm, because switching the units' sources kicked the unit line by tens of
* mV and it took tens of us to settle.
xbit5 d5 unit vss vss sky130_fd_pr__nfet_01v8 w=64 l=20 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 32 units
xbit4 d4 unit vss vss sky130_fd_pr__nfet_01v8 w=32 l=20 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 16 units
xbit3 d3 unit vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8 units
xbit2 d2 unit vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 units
xbit1 d1 unit vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 units
xbit0 d0 unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 unit

* drain steering
* The sum and vcm both sit near 1 V, where an NMOS switch would be off at the slow corner. The
* switches are PMOS, each group in a well of its own tied to its source (sum or vcm), because
* with the well on vdd the body effect left bits 4 and 5 starved at 60 nA. At ss and -20 C a
* 1 um switch still passed under 100 nA with its 1 V of VSG, so each is 1 um wide a unit.
xinv5p b5_n b5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv5n b5_n b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon5 d5 b5_n sum sum sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xoff5 d5 b5 vcm vcm sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xinv4p b4_n b4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv4n b4_n b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon4 d4 b4_n sum sum sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xoff4 d4 b4 vcm vcm sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinv3p b3_n b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv3n b3_n b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon3 d3 b3_n sum sum sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xoff3 d3 b3 vcm vcm sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinv2p b2_n b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2n b2_n b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon2 d2 b2_n sum sum sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoff2 d2 b2 vcm vcm sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv1p b1_n b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1n b1_n b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon1 d1 b1_n sum sum sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff1 d1 b1 vcm vcm sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv0p b0_n b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv0n b0_n b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon0 d0 b0_n sum sum sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff0 d0 b0 vcm vcm sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* step resistors
* The current of the units that are on flows in xrsum, and xrquiet never carries any, so code 0
* leaves both gate nodes on vcm. xrquiet is there to give both gates the same source resistance.
xrsum vcm sum vss sky130_fd_pr__res_xhigh_po w=0.69 l=17 $ 54 kOhm, 0.42 mV a unit
xrquiet vcm quiet vss sky130_fd_pr__res_xhigh_po w=0.69 l=17 $ as xrsum

* sign
* The swap carries no dc current. Its PMOS sit in wells on tp and tn, clear of the body effect,
* so it still settles in well under a microsecond at the slow corner.
* sign low: tp on quiet, tn on sum, so tp - tn is positive.
xsinvp sign_n sign vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinvn sign_n sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtpqn tp sign_n quiet vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtpqp tp sign quiet tp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtnsn tn sign_n sum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtnsp tn sign sum tn sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtpsn tp sign sum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtpsp tp sign_n sum tp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtnqn tn sign quiet vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtnqp tn sign_n quiet tn sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends thamax_trim_dac

.subckt thamax_trim vdd vss vcm nbias pbias trim_dm6 trim_dm5 trim_dm4 trim_dm3 trim_dm2 trim_dm1 trim_dm0
+ trim_cm6 trim_cm5 trim_cm4 trim_cm3 trim_cm2 trim_cm1 trim_cm0 trim_env6 trim_env5 trim_env4 trim_env3 trim_env2 trim_env1 trim_env0
+ hold_a hold_b pd dmp dmn cmp cmn envp envn holda_n holdb_n pdh pdn

* DACs
xdm vdd vss vcm pbias pdh trim_dm6 trim_dm5 trim_dm4 trim_dm3 trim_dm2 trim_dm1 trim_dm0 dmp dmn thamax_trim_dac
xcm vdd vss vcm pbias pdh trim_cm6 trim_cm5 trim_cm4 trim_cm3 trim_cm2 trim_cm1 trim_cm0 cmp cmn thamax_trim_dac
xenv vdd vss vcm pbias pdh trim_env6 trim_env5 trim_env4 trim_env3 trim_env2 trim_env1 trim_env0 envp envn thamax_trim_dac

* power-down buffer
* pdh and pdn drive the switches of every block, about 0.3 pF of gates in all.
xpdninvp pdn pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdninvn pdn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdhinvp pdh pdn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdhinvn pdh pdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold gates, active low at the core, both asserted in pd
xhanorp1 hamid pdh vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhanorp2 holda_n hold_a hamid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhanorna holda_n hold_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhanornb holda_n pdh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhbnorp1 hbmid pdh vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhbnorp2 holdb_n hold_b hbmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhbnorna holdb_n hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhbnornb holdb_n pdh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimates
cw_dmp dmp vss 20f $ wire estimate, runs to the splitter
cw_dmn dmn vss 20f $ wire estimate
cw_cmp cmp vss 20f $ wire estimate
cw_cmn cmn vss 20f $ wire estimate
cw_envp envp vss 20f $ wire estimate, runs to the envelope buffer
cw_envn envn vss 20f $ wire estimate
cw_pdh pdh vss 50f $ wire estimate, runs to every block
cw_pdn pdn vss 50f $ wire estimate, runs to every block
.ends thamax_trim
