Design notes
============

These notes hold the sizing data behind the first-cut circuit and every design failure we met on the way, each with its cause and fix. Figures quoted here name the bench and corner that made them. Runs made with ``signoff sim`` are development runs of one bench at one corner. The sign-off figures are in the README.

Operating-point table
---------------------

The kit's vth0 says little about the gate voltages at our current densities, so the sizing started from a table of VGS (nfet_01v8) and VSG (pfet_01v8) against gm/ID. Each device is 10 um wide, with its source on its body and 0.6 V across it. The table below is written by ``benches/op_table.py``, so the NMOS figures carry no body effect. A pair whose sources sit 0.3 to 0.6 V above vss needs a few tens of mV more than the table gives. Note that pfet_01v8 in this model tops out near gm/ID = 16, so its column at 18 lands deep in subthreshold and should not be used.

.. include:: op_table.rst

Two facts from the table shaped the whole design. The pfet_01v8 VSG is 1.0 to 1.3 V at tt and 1.1 to 1.4 V at slow_cold (ss, -20 C), which is far more than the plan assumed. An NMOS pair in weak inversion sits at 0.6 to 0.7 V.

Levels at the lowest supply
---------------------------

At slow_cold and 1.62 V the winning follower's gates reach 1.3 V at full scale. Its first-stage node sits at vdd - VSG of the output device and its mirror's diode node at vdd - VSG of the mirror, and both must stay about 0.1 V above the pair's common source (1.3 V - VGS of the pair). With the VSG above, the plan's rule (VSG of the mirror less VGS of the pair under about 0.2 V) cannot be met by a plain mirror at a useful length. The first cut uses pfet L = 0.5 for the mirror and the output device, which keeps VSG near 0.96 V at tt. At slow_cold the winning pair still drops into triode at x = +300 mV (its source at 0.53 V, its drain at 0.54 V), so out reaches only 1.24 V for 1.3 V in. The full-scale row at slow_cold is therefore open. The candidates for the next step are a shorter mirror and output device (about 0.1 V less VSG at L = 0.25, at some 9 dB of gain), a level-shifted or folded first stage, and a pair at higher VGS.

First-cut sizes
---------------

Each netlist carries the reason for every size beside the device. The main choices are below.

.. list-table::
   :header-rows: 1

   * - Block
     - Device
     - Size
     - Operating point at tt
   * - bias
     - reference diode
     - nfet 4/1 with a 72 kOhm drain resistor
     - 5 uA, VGS 0.673 V, VDS 0.31 V
   * - splitter
     - input pair
     - 2 x nfet 75/2.5 per side
     - 2.75 uA per side, gm/ID 25
   * - splitter
     - folding sources
     - pfet 40, two L = 12.5 in series
     - 5.2 uA, gm/ID 8.3
   * - splitter
     - drivers and loads
     - nfet 4/0.5, pfet 16/1
     - 7.7 uA
   * - splitter
     - Rin, Rref, Rf, Cf
     - 450, 460, 920 kOhm at w = 0.69, 0.78 pF
     -
   * - core
     - follower pair
     - nfet 40/8 each (320 um2)
     - 0.94 uA, gm/ID 23
   * - core
     - mirror
     - pfet 4/0.5
     - VSG 0.963 V
   * - core
     - output device
     - pfet 30 fingers of 4/0.5
     - 30 uA winning, gm/ID 16.5
   * - core
     - Cc, zero resistor
     - 2.2 pF MIM, 3 kOhm
     -
   * - core
     - shared sink
     - nfet 24/1
     - 32 uA

The figures in this table come from the development runs of each block at tt (the operating-point benches of the bias, splitter and core, with the other blocks' bias made by bench devices).

Layout of the core
------------------

The core is drawn by ``layout/thamax_core.py`` in klayout.db, and ``make layout`` writes ``build/gds/thamax_core.gds``. The script reads every W, L, nf, resistor w and l and MIM w and l from ``spice/thamax_core.sp``, so a resize needs no edit of it. A change of topology does, because the floorplan names its devices.

The cell is a stack of levels with a routing channel between each two. From the top:

.. list-table::
   :header-rows: 1

   * - Level
     - Contents
   * - mirror
     - xload_diode and xload_out of both followers in units of two fingers, in ABCDDCBA blocks split into rows of at most 130 um (two rows of 80 units today), with a dummy at each end of each row. The cascodes stand at the right-hand end of the last two rows, xcasc_diode of both followers above their xcasc_out.
   * - first pair row and output
     - xpair_in and xpair_fb of both followers (ABCD), then the output row: xclamp_ref, xsense and xdrive of b, then of a
   * - second pair row, clamps and resistors
     - the pair row turned through 180 degrees (DCBA), then the clamp devices of b, xtail of b, xsink, xtail of a and the clamp devices of a, then the two zero resistors
   * - capacitors
     - the two cap_mim_m3_1, under the clamps and the resistors

The rows of an array face alternately up and down, so that two rows share one channel. The two mirror rows put their drains into one channel, which holds the four cascode sources (first_src and mirror_src of each follower) at half the length that one long row needed, and the two pair rows share the channel of first, mirror and tail. Rows that face each other must put the same net on a column, or a strap from above would meet one from below. The mirror is therefore split into whole blocks, so that its rows are alike (the script takes the nearest row count that allows it), and the second pair row is shifted in x, in 0.1 um steps, until the straps can be ordered. The shift moves every pair device alike, so the centroids still coincide. Where an array cannot be split into whole blocks, the script checks that every device's centroid stays at the array's centre.

In each channel a net gets a met2 track for each group of its terminals, and the tracks are put on levels so that no strap from above meets one from below. The tracks of a net are joined by vertical met3 trunks where they overlap, chosen as a minimum spanning tree in which a micron of met2 counts three of met3. There is no spine of trunks at the edge any more. A port carries its met3 pin on one of its trunks, and every inner net is labelled on a met2 track, so that a bench can still probe ``xa_first`` and its kin under a layout fault.

Several details keep the coupling inside the rows down. The columns of the mirror, the pair rows and the output devices carry met1 at their foot only (two mcons). Their finger currents are at most a few microamps, which li carries with no measurable drop, and met1 along every finger ran beside the neighbouring column. Neighbouring gate heads of one net are joined by a met1 bar and share one strap. Dummy gates are tied in li to their own rail column, and the pair rows' dummy columns reach the tap strip in li, so no rail track runs beside the signal tracks. The output row's drains are level with the pair row's, so its drain and source straps are short and only its gate straps, one net for each follower, are long.

Both MIMs bring both plates out at their right-hand corner, so the zero nets and out meet the resistors and the output devices in the channel above. About 94 fF of each zero net's figure is the top plate's met4 over the bottom plate's met3, which Magic counts beside the MIM itself, so Cc reads about 4 % larger than drawn. We kept the plate as the kit's generator draws it.

.. image:: thamax_core_layout.png
   :width: 60%

``signoff run signoff/thamax_core.toml --only drc,lvs,pex,faults`` gives the figures below.

.. list-table::
   :header-rows: 1

   * - Item
     - Result
   * - size
     - 138.3 by 107.6 um (14,881 um2), against 274.6 by 135.9 um (37,324 um2) for the first drawing of these sizes
   * - drc
     - no violation in the KLayout deck or Magic's full rules
   * - lvs
     - match
   * - pex
     - 1531 fF of wiring (2612 fF before)
   * - planted fault (input_finger)
     - caught by lvs (16 nfet_01v8 in the layout against 15 in the schematic)

The main nets carry the following extracted capacitance to all other nets, from ``signoff extract signoff/thamax_core.toml thamax_core``, for follower a and follower b.

.. list-table::
   :header-rows: 1

   * - Net
     - first drawing
     - this drawing
   * - first
     - 74.6 / 73.5 fF
     - 39.2 / 36.8 fF
   * - mirror
     - 261.4 / 244.7 fF
     - 167.3 / 165.7 fF
   * - first_src
     - 197.2 / 197.8 fF
     - 116.0 / 110.9 fF
   * - mirror_src
     - 195.6 / 182.2 fF
     - 116.6 / 115.4 fF
   * - tail
     - 55.5 / 50.9 fF
     - 27.4 / 25.0 fF
   * - zero
     - 124.9 / 123.0 fF
     - 101.2 / 100.9 fF
   * - out
     - 314.9 fF
     - 279.8 fF

Most of what is left on the mirror and the cascode sources sits inside the rows: the gate poly and the li of the neighbouring columns along each finger. Two trials did not pay and were not kept. A track pitch of 1.2 um instead of 0.8 um moved every net by less than 7 fF, and the cascode sources up rather than down, because the straps grow as the tracks part. Feeding the mirror's sources through the tap strip's li, without a vdd track, saved 12 to 22 fF on the cascode sources, but 1.5 uA along 127 um of li drops about 1.7 mV at the row's middle.

The script was also run on resized netlists: the mirror at 400/0.35 with nf = 40, 840/0.5 with nf = 84, 900/0.5 with nf = 90 and 1000/0.5 with nf = 100 (two, three, three and five rows), the tails at 2/2 with nf = 2 and at 0.8/4, the sink at 48/1 with nf = 6 and at 30/1.5 with nf = 3, Rz at 1.41/9.1 and at 0.69/2.5, and Cc at 28/28 with the pair at nf = 6 (three pair rows). Each came out clean in both DRC decks, matched in LVS and passed pex with no edit of the script.

With the layout key on the core's [[cell]] in ``signoff/thamax.toml``, the development runs below (``signoff sim``) compare the schematic, the first drawing and this drawing at the sizes of the same commit.

.. list-table::
   :header-rows: 1

   * - Figure
     - schematic
     - first drawing
     - this drawing
   * - core_loops at fast_hot, win_a / win_b (deg)
     - 52.74 / 52.73
     - 50.46 / 50.86
     - 51.72 / 51.66
   * - core_loops at fast_hot, cross_a / cross_b (deg)
     - 53.65 / 53.64
     - 51.74 / 51.90
     - 52.65 / 52.64
   * - rectify at slow_cold, error_pct at A = 100 mV
     - -1.908
     - -1.999
     - -1.981
   * - rectify at slow_cold, error_pct at A = 300 mV
     - -1.098
     - -1.132
     - -1.126
   * - rectify at slow_cold, error_pct at A = 10 mV, 1 kHz
     - -3.385
     - -3.535
     - -3.518

The drawing now costs about 1 degree of follower margin at fast_hot instead of about 2, and 0.07 % of mean error at slow_cold instead of 0.09 %. The mean error at slow_cold is almost all the circuit's own (-1.91 % on the schematic), so the 0.02 % left to the limit must come from the circuit and not from the layout. With the first drawing of the earlier sizes, splitter_loops at tt found no operating point with the extracted core, because its nodesets still describe the former core. That was not rerun with this drawing.

Design failures
---------------

The PMOS clamp of the plan cannot conduct
    The loser's first-stage node must be held about 0.9 V above vss at tt and 0.7 V at slow_cold. A pfet clamp with its source on that node would need its gate below vss at L = 0.5, and at L = 0.15 it leaks about 0.26 uA in the winner, some 11 mV of offset. The replica leg that the plan drew (two stacked pfet diodes) needs 2.2 V at tt and 2.4 V at slow_cold, more than vdd. The fix is a current-steering clamp: a 1/30 copy of the output device senses its current, and an NMOS clamp sinks a fixed reference less a scaled copy of that current, so it acts only once the output device is nearly off. vclamp is now the gate of the clamp references, a pbias-type line from its own leg in thamax_bias. In the winner the clamp leaks 0.3 pA.

Loser idle current set too low
    Holding the loser's output device at 0.35 uA made the clamp travel 0.21 V, because this pfet's subthreshold slope has n near 2, and the error at 100 mV was -0.93 %. The loser is now held near 2 uA, which cuts the travel to about 0.12 V.

Soft clamp broke the crossover search at fast_hot
    With a clamp ratio of 2 the clamp started to act at 10 uA of drive, so the 3:1 sink share could not be reached. The ratio is now 4, with steering devices of at least W = 1, L = 1.

Systematic offset from unlike output and mirror devices
    A 4 um mirror device against an output device of 8 fingers of 15 um gave -0.22 mV at x = 0.1 V, because the density at equal VSG differed by 24 %. The output device is now 30 fingers identical to the mirror device (-0.07 mV).

pfet current density depends on width
    A W = 5 pbias diode gave 4.42 uA in a W = 10 test device at tt and 3.98 uA at slow_cold. The pbias reference now uses the W = 10 unit of the contract.

DIBL in the bias legs
    A plain sink at VDS = pbias moved every PMOS current by 5 to 8 %. The leg is now cascoded on ncas. The reference diode sits at about 0.3 V through a drain resistor, between the cascoded and the plain users.

A bias loop that could sit at zero current
    An ncas leg fed from pbias, with pbias hanging on ncas, would have had a zero-current state. The ncas leg was rebuilt as a copy of the pcas leg, so the bias block has no loop at all.

Cascoded reference diode failed the supply ramp
    With a cascoded reference the ideal 5 uA had no path until ncas came up, and the ramp stopped on "timestep too small". The drain resistor replaced the cascode.

pfet length limit of the models
    The combined models stop at L = 20.2 um, so a pfet of L = 25 had no model. Long devices are two in series.

Splitter tail larger than the folding current
    A tail of 8.4 uA against 2 x 4.2 uA of folding current latched the operating point with both outputs at vdd. The tail and the folding sources now take their gates from legs on nbias at one length, so their ratio holds at every corner.

Splitter input capacitance
    At 550 um2 a side the weak-inversion pair has 2.4 pF of gate capacitance, so Rin Cin was 1.1 us. The pair was cut to 375 um2 a side (0.71 us, still above the 0.6 us rule).

False common-mode margin from an unwrapped phase
    The CM return ratio starts at 180 deg and a positive loop through Rf is above one at dc, so the unwrapped phase read 400 deg. The margin is now taken from the phase folded into (-180, 180]. The real margin had been 41 deg, and the lag-lead network was enlarged (100 kOhm and 8 pF) to reach 50 deg.

False operating points of the poly resistors
    A plain operating point of the whole circuit either fell back to a transient operating point or reached a state with hundreds of volts across Rin. The rectify, offset and start-up benches therefore start from all nodes at 0 with a 10 us supply ramp, and splitter_loops gives the operating point a full set of nodesets.

Core loop bench with the whole splitter in front
    With the splitter in front of each core copy the operating point failed for every input difference except zero, even from close nodesets, and the run took 7.7 minutes. The core_loops bench now drives the inputs from bench sources through 3 kOhm, a stand-in for the splitter's output impedance. That stand-in is listed as open.

Recovery figure that read the tracking lag
    The first recovery definition compared the tracking error against its median over a quarter period. The error also follows the slope of abs(x), so it drifted by more than the 1 % band and recovery read 9.5 us where the dip lasted about 2 us. The level is now the error's median an eighth of a period after each crossing.

Splitter margins with the real core as load
    With the core in place of the 0.3 pF stand-in load, splitter_loops at fast_hot read 50.5 deg in the differential loop and 49.5 deg in the common-mode loop. The Miller capacitors went from 0.8 to 0.97 pF and the CMFB lag capacitor from 8 to 10.4 pF, which gives 56.2 and 54.4 deg there (sign-off run).

Nodesets that held only at tt
    splitter_loops converged directly at tt, but at slow_cold it fell back to a transient operating point and the CM margin search found no crossing. Each nodeset is now a quadratic in vdd (every corner has its own vdd) through the node's voltage at the three corners, measured for the splitter and the bias and estimated for the core, and all three corners converge without fallback.

Splitter CMFB out of range under mismatch at slow_cold
    In the offset bench at slow_cold, some of the 30 mismatch samples give a splitter share of hundreds of mV, so path_offset reads 160 mV there (sign-off run). The controlled sinks of the CMFB have only about 0.1 uA of range left at slow_cold, and a mismatch draw pushes the common mode past it. This is still open: the control range must be widened before the mismatch row can be closed.

Follower mirror too small for the offset budget
    The mirror and clamp-steering devices of the core are near 2 um2, chosen for headroom, so path_offset is 6.7 mV sigma at tt against 1.5 mV, almost all of it the core's share (sign-off run). This is still open and goes with the headroom work at slow_cold.

Off-grid cuts in the first layout
    KLayout's deck flagged 13,536 mcon vertices and 284 met1 vertices off the 5 nm grid, because rows of cuts were centred by halving odd spans. Every centre is now snapped to the grid.

Diffusion too far from a tap
    With taps only at the ends of rows up to 86 um long, Magic's full rules reported LU.2 and LU.3 (diffusion more than 15 um from a tap). Each row now has a tap strip along its foot, joined in li to the end taps.

Tap strip contacts and li at the end taps
    The strip's first licons sat 0.06 um from the end taps' contacts (licon.2), and its li began at the tap column's centre, which left a 0.09 um sliver (li.1). The strip's licons now start one licon pitch inside, and its li spans from the column's outer edge.

URPM too narrow for a narrow resistor
    A resize test with w = 0.69 gave urpm.1a, because URPM drawn 0.2 um around the poly is narrower than 1.27 um. The marker is now at least 1.27 um wide.

Numerical convergence
---------------------

The rectify bench was run once at tt and A = 100 mV with half its time step (period / 4000) and half its reltol (5e-6), by editing a copy of the deck. error_pct moved from -0.48627 % (the sign-off run) to -0.48599 %, a change of 0.0003 %, well inside the 0.05 % that the numerics budget allows. lobe_mismatch_pct moved from 0.0214 % to 0.0214 %.
