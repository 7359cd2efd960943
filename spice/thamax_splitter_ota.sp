* thamax_splitter_ota, fully differential two-stage OTA with continuous-time CMFB
.subckt thamax_splitter_ota vdd vss inp inn outp outn vcm cmfb cmctl nbias ncas pbias pcas dmp dmn cmp cmn pdh pdn

* local gates for the folding sources and the fixed sinks
* The folding sources run at a low gm/ID on a long channel for matching, so they take their
* gate from a local diode rather than from pbias. Both legs hang off nbias at the tail's length,
* so folding current, fixed sinks and tail keep their ratio at every corner.
xnpref pgate nbias vss vss sky130_fd_pr__nfet_01v8 w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78 $ 4.5 uA, same L as the tail
xpprefa pgate pgate pgatemid1 vdd sky130_fd_pr__pfet_01v8 w=59 l=17 ad=17.11 as=17.11 pd=118.6 ps=118.6 $ 1:1.44 to the folding sources, same L and stack
xpprefb pgatemid1 pgate pgatemid2 vdd sky130_fd_pr__pfet_01v8 w=59 l=17 ad=17.11 as=17.11 pd=118.6 ps=118.6 $ 1:1.44 to the folding sources, same L and stack
xpprefc pgatemid2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=59 l=17 ad=17.11 as=17.11 pd=118.6 ps=118.6 $ 1:1.44 to the folding sources, same L and stack
xpnrefa ngate pgate ngatemid1 vdd sky130_fd_pr__pfet_01v8 w=18.6 l=17 ad=5.394 as=5.394 pd=37.78 ps=37.78 $ 1.45 uA into the sink diode
xpnrefb ngatemid1 pgate ngatemid2 vdd sky130_fd_pr__pfet_01v8 w=18.6 l=17 ad=5.394 as=5.394 pd=37.78 ps=37.78 $ 1.45 uA into the sink diode
xpnrefc ngatemid2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=18.6 l=17 ad=5.394 as=5.394 pd=37.78 ps=37.78 $ 1.45 uA into the sink diode
xnnrefa ngate ngate nsinkmid vss sky130_fd_pr__nfet_01v8 w=13 l=18 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ same device as a fixed sink
xnnrefb nsinkmid ngate vss vss sky130_fd_pr__nfet_01v8 w=13 l=18 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ same device as a fixed sink

* start-up kick for the folding gates
* The folding gates carry about 60 pF and follow vdd up during the ramp, so xnpref alone took
* about 10 us after it to bring the folding sources on at slow_cold, and the CM loop wound up
* meanwhile. While both folding nodes sit low, the detector pulls kick up and xkick drags pgate
* down. Once the folding sources conduct, both nodes rise to vdd - 0.3 V, the detector is off
* and xkickoff holds kick at vss, so nothing flows in normal operation.
xkickdetp kickmid foldp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VSG only 0.3 V in operation
xkickdetn kick foldn kickmid vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ in series, so a one-sided slew never triggers it
xkickoff kick nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.25 uA, far below the detector's pull
xkick pgate kick vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tens of uA on pgate while kick is high

* input pair
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=12.2 l=4 ad=3.538 as=3.538 pd=24.98 ps=24.98 $ 7.3 uA, long for CM rejection at 10 kHz
xinp foldp inp tail vss sky130_fd_pr__nfet_01v8 w=200 l=4 nf=10 ad=29 as=34.8 pd=102.9 ps=123.48 $ 800 um2 for matching, weak inversion
xinn foldn inn tail vss sky130_fd_pr__nfet_01v8 w=200 l=4 nf=10 ad=29 as=34.8 pd=102.9 ps=123.48 $ 800 um2 for matching, weak inversion

* DM trim pair
* 0.13 of the input pair at its density and length, so it moves the input-referred offset by
* 0.13 Vt whatever the corner, less its tanh compression near full code (about 5 % at -20 C).
* Its gates sit on vcm at code 0.
xdmtail dmtail nbias vss vss sky130_fd_pr__nfet_01v8 w=1.586 l=4 ad=0.46 as=0.46 pd=3.75 ps=3.75 $ 0.95 uA, 0.13 of xtail
xdmp foldp dmp dmtail vss sky130_fd_pr__nfet_01v8 w=26 l=4 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ 0.13 of xinp
xdmn foldn dmn dmtail vss sky130_fd_pr__nfet_01v8 w=26 l=4 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ 0.13 of xinn

* folding sources and PMOS cascodes
* Each source carries half of the DM trim tail on top of its 6 uA, so the controlled sinks keep
* their share of the branch.
xfoldpa foldp pgate foldpmid1 vdd sky130_fd_pr__pfet_01v8 w=85 l=17 nf=4 ad=12.33 as=18.49 pd=43.75 ps=65.62 $ 6.48 uA, 4335 um2 in three
xfoldpb foldpmid1 pgate foldpmid2 vdd sky130_fd_pr__pfet_01v8 w=85 l=17 nf=4 ad=12.33 as=18.49 pd=43.75 ps=65.62 $ 6.48 uA, 4335 um2 in three
xfoldpc foldpmid2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=85 l=17 nf=4 ad=12.33 as=18.49 pd=43.75 ps=65.62 $ 6.48 uA, 4335 um2 in three
xfoldna foldn pgate foldnmid1 vdd sky130_fd_pr__pfet_01v8 w=85 l=17 nf=4 ad=12.33 as=18.49 pd=43.75 ps=65.62 $ 6.48 uA, 4335 um2 in three
xfoldnb foldnmid1 pgate foldnmid2 vdd sky130_fd_pr__pfet_01v8 w=85 l=17 nf=4 ad=12.33 as=18.49 pd=43.75 ps=65.62 $ 6.48 uA, 4335 um2 in three
xfoldnc foldnmid2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=85 l=17 nf=4 ad=12.33 as=18.49 pd=43.75 ps=65.62 $ 6.48 uA, 4335 um2 in three
xpcasp firstp pcas foldp vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide, so the source gets 0.3 V
xpcasn firstn pcas foldn vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide, so the source gets 0.3 V

* NMOS cascodes and sinks
xncasp firstp ncas sinkp vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the ncas density, 40 mV more for the sinks
xncasn firstn ncas sinkn vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the ncas density, 40 mV more for the sinks
xsinkpa sinkp ngate sinkpmid vss sky130_fd_pr__nfet_01v8 w=13 l=18 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ 1.45 uA fixed, 468 um2 in two
xsinkpb sinkpmid ngate vss vss sky130_fd_pr__nfet_01v8 w=13 l=18 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ 1.45 uA fixed, 468 um2 in two
xsinkna sinkn ngate sinknmid vss sky130_fd_pr__nfet_01v8 w=13 l=18 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ 1.45 uA fixed, 468 um2 in two
xsinknb sinknmid ngate vss vss sky130_fd_pr__nfet_01v8 w=13 l=18 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ 1.45 uA fixed, 468 um2 in two
* The controlled sinks carry about 0.9 uA of the 2.3 uA branch, so the CMFB can take up the
* folding, tail and reference mismatch with room left. Their gates load the lag-lead resistor of
* the CM loop, so they are kept at 36 um2 to hold that node's pole well above the crossover.
xctlp sinkp cmctl vss vss sky130_fd_pr__nfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ set by the CMFB, 36 um2
xctln sinkn cmctl vss vss sky130_fd_pr__nfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ set by the CMFB, 36 um2

* output stages
xdrvp outp firstp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA, gm for p2 against the output load
xdrvn outn firstn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA, gm for p2 against the output load
xloadp outp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA at the pbias density
xloadn outn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA at the pbias density

* Miller compensation
xrzp firstp millp vss sky130_fd_pr__res_xhigh_po w=0.69 l=7.92 $ 25 kOhm, zero near p2
xrzn firstn milln vss sky130_fd_pr__res_xhigh_po w=0.69 l=7.92 $ 25 kOhm, zero near p2
xccp millp outp sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.46 pF, 50 deg DM margin at ss, -20 C, 1.62 V with the passives low
xccn milln outn sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.46 pF, as xccp

* CM sense
* The divider's ratio sets outp against outn, so each resistor is 3000 um2 for a 0.12 %
* balance sigma. At 100 kOhm their own capacitance (0.3 pF) stays clear of the CM crossover.
xrsp outp cmsense vss sky130_fd_pr__res_xhigh_po w=7.75 l=387.5 $ 100 kOhm, 3000 um2
xrsn outn cmsense vss sky130_fd_pr__res_xhigh_po w=7.75 l=387.5 $ as xrsp
xcsp outp cmsense sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, keeps the sense divider flat
xcsn outn cmsense sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, keeps the sense divider flat

* CMFB amplifier, current-mirror OTA
* Both pair drains sit on PMOS diodes and the sink mirror runs at the density of the controlled
* sinks, so cmfb settles near its diode's voltage, and the cascodes hold every PMOS load at the
* same VSD. A five-transistor OTA put the output common mode 1.6 mV off vcm at slow_cold,
* because its pair drains were 0.3 V apart there.
xcmtail cmtail nbias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 0.9 uA
xcmref cmdref vcm cmtail vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, as xcmsen
xcmsen cmdsen cmsense cmtail vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, a small gate on the sense divider
xcmpref cmprefsrc cmdref vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ VSG under 1.15 V at slow_cold, small for the diode poles
xcmpsen cmpsensrc cmdsen vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xcmpref
xcmpout cmpoutsrc cmdref vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1:1
xcmpmir cmpmirsrc cmdsen vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1:1
xcmcref cmdref pcas cmprefsrc vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the pcas width, so the load stays saturated when fully steered
xcmcsen cmdsen pcas cmpsensrc vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xcmcref
xcmcout cmfb pcas cmpoutsrc vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xcmcref
xcmcmir cmnmir pcas cmpmirsrc vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xcmcref
xcmnmir cmnmir cmnmir vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ controlled-sink density with the slow pair's share added
xcmnout cmfb cmnmir vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1

* slow CM correction
* The fast amplifier's devices leave about 2 mV of CM offset sigma and cannot grow without
* slowing the CM loop, so a slow path beside it takes most of that out. A resistively loaded
* preamplifier of large devices compares cmsense, filtered by xriso, against vcm, and a small
* pair steers its output into the fast loads. At dc this divides the fast amplifier's offset by
* about six, and the preamplifier's resistors add far less than PMOS loads would.
* The steering pair gets a sixth of the fast pair's tail. With half of it, the lagging slow
* path pushed the fast loop from rail to rail in a relaxation oscillation at fast_hot and
* slow_passives_low.
xriso cmsense cmslow vss sky130_fd_pr__res_xhigh_po w=0.69 l=315 $ 1 MOhm, keeps the preamplifier's gate off cmsense
xa1tail a1tail nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.24 uA
xa1sen a1dsen cmslow a1tail vss sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=14.5 as=17.4 pd=52.9 ps=63.48 $ 1000 um2 for matching, deep weak inversion
xa1ref a1dref vcm a1tail vss sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=14.5 as=17.4 pd=52.9 ps=63.48 $ as xa1sen

* CM trim pair
* A fifth of the preamplifier at its density and length. cmp sits on the reference side, so a
* positive Vt acts as a higher reference and raises the output common mode. Its tail is a stack
* of five of xa1tail's device, so the ratio holds at every corner.
xcmttail1 cmtm1 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 48 nA through the stack
xcmttail2 cmtm2 nbias cmtm1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcmttail3 cmtm3 nbias cmtm2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcmttail4 cmtm4 nbias cmtm3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcmttail5 cmttail nbias cmtm4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcmtp a1dref cmp cmttail vss sky130_fd_pr__nfet_01v8 w=20 l=10 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ a fifth of xa1ref
xcmtn a1dsen cmn cmttail vss sky130_fd_pr__nfet_01v8 w=20 l=10 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ a fifth of xa1sen
xr1sen vdd a1dsen vss sky130_fd_pr__res_xhigh_po w=0.69 l=1650 $ 5.2 MOhm, 0.7 V drop with the CM trim pair's current, gain near 16
xr1ref vdd a1dref vss sky130_fd_pr__res_xhigh_po w=0.69 l=1650 $ as xr1sen
xcaux a1dsen a1dref sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, dominant pole of the slow path, slow enough to ride out start-up
xcortail cortail nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.15 uA, a sixth of the fast pair's tail
xcorsen cmpsensrc a1dref cortail vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide for a low VGS, so the tail keeps its VDSAT at slow_cold with the resistors' coefficient
xcorref cmprefsrc a1dsen cortail vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as xcorsen

* CM loop lag-lead
xrcz cmfb cmzero vss sky130_fd_pr__res_xhigh_po w=0.69 l=25.4 $ 80 kOhm, sets the CM crossover
* The lag capacitor is split between vss and vdd, so the supply ramp leaves cmzero near vdd/2,
* close to its working level. From vss alone, cmfb has to slew 0.8 V at 30 mV/us at slow_cold
* after the ramp.
* In power-down the switches release the lower plates, so the capacitor keeps its charge and
* the loop wakes near its working level. A switch in series with xrcz would sit at cmzero's
* 0.8 V, where no single device conducts well at ss, 1.62 V and -20 C; on a plate, each
* switch sees the full supply.
xcczl cmzero lagl sky130_fd_pr__cap_mim_m3_1 w=76 l=76 $ 12 pF, half of the lag capacitor
xcczh cmzero lagh sky130_fd_pr__cap_mim_m3_1 w=76 l=76 $ 12 pF, half of the lag capacitor
xlagl lagl pdn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 1 kOhm at ss, against 80 kOhm
xlagh lagh pdh vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xlagl

* power-down
* pd rails the local gates and the kick, pulls the folding nodes up and the first-stage nodes
* down, and shorts the slow path's capacitor so that it wakes with no correction wound in.
* Left floating, the folding nodes leak low within milliseconds at 85 C, and the detector then
* fed tens of uA into xkickoff. The switches on the folding and first-stage nodes are long
* and narrow, so their leakage and load on those nodes stay far below the pair's.
xpdpgate pgate pdn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdkick kick pdh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdfoldp foldp pdn vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ W = 0.55 for the ss card's pclm
xpdfoldn foldn pdn vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ as xpdfoldp
xpdfirstp firstp pdh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdfirstn firstn pdh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdaux a1dsen pdn a1dref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ both nodes near 0.9 V in operation, held off by 0.9 V

* wire estimates
cw_firstp firstp vss 5f $ wire estimate
cw_firstn firstn vss 5f $ wire estimate
cw_foldp foldp vss 10f $ wire estimate
cw_foldn foldn vss 10f $ wire estimate
cw_outp outp vss 10f $ wire estimate
cw_outn outn vss 10f $ wire estimate
cw_cmsense cmsense vss 5f $ wire estimate
cw_cmfb cmfb vss 5f $ wire estimate
cw_cmslow cmslow vss 5f $ wire estimate
cw_a1dsen a1dsen vss 5f $ wire estimate
cw_a1dref a1dref vss 5f $ wire estimate
.ends thamax_splitter_ota
