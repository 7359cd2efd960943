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

The core is drawn by ``layout/thamax_core.py`` in klayout.db, and ``make layout`` writes ``build/gds/thamax_core.gds``. The script reads every W, L, nf, resistor w and l and MIM w and l from ``spice/thamax_core.sp``, so a resize needs no edit of it. A change of topology does, because the rows name their devices.

Devices sit in rows. Above each row is a met2 channel where the gate heads are strapped in met1 to one track per net, and below it is a second channel for the source, drain and tap columns. A net that reaches more than one channel gets a met3 trunk in the spine at the left, and so does every port. The labels sit on the trunks, the ports on the met3 pin purpose and the inner nets as met3 text, so that a bench can still probe ``xa_first`` and its kin under a layout fault. From the top the rows are:

.. list-table::
   :header-rows: 1

   * - Row
     - Contents
   * - Cc
     - the two cap_mim_m3_1, with the top plate on met4 through a via3 array
   * - mirror
     - xload_diode and xload_out of both followers in units of two fingers, in repeated ABCDDCBA blocks, with a dummy at each end
   * - output
     - xsense of a, xdrive of a and b, xsense of b, sharing the vdd and out columns
   * - cascodes
     - xcasc_diode, xcasc_out and xclamp_ref of both followers
   * - pair (two rows)
     - xpair_in and xpair_fb of both followers, ABCD above DCBA, with a dummy at each end of each row
   * - sink and clamps
     - the tails, xsink, the clamp and steering devices, then the two zero resistors

The second pair row is the first turned through 180 degrees, so every pair device and the a-to-b difference have their centroid at the array centre in both directions. A unit of two fingers shares its middle (drain) column. A device with an odd finger count is drawn as single fingers, and inside an array as twice as many fingers of half the width, so that each array row holds the same number of units of each device. LVS merges the parallel fingers. Every MOS row has a tap at each end and a tap strip along its foot, which keeps all diffusion within the 15 um of Magic's latch-up rules. The resistor has the kit's 2.08 um contact heads with 0.19 by 2.0 um slots. Magic extracts it as res_xhigh_po_1p41 with l = 2, which the combined models map onto res_xhigh_po at w = 1.41.

.. image:: thamax_core_layout.png
   :width: 60%

``signoff run signoff/thamax_core.toml`` gives the figures below (SIGNOFF OPEN, with only the core_alone row pending). The core's schematic no longer carries its wire estimates, since LVS refuses ideal elements.

.. list-table::
   :header-rows: 1

   * - Item
     - Result
   * - size
     - 107.0 by 135.9 um (14,548 um2)
   * - drc
     - no violation in the KLayout deck or Magic's full rules
   * - lvs
     - match
   * - pex
     - 1214 fF of wiring
   * - planted fault (input_finger)
     - caught by lvs

The main nets carry the following extracted capacitance (to all other nets). About 95 fF of each zero net's figure is the top plate's met4 over the bottom plate's met3, which Magic counts beside the MIM itself, so Cc reads about 4 % larger than drawn. We kept the plate as the kit's generator draws it.

.. list-table::
   :header-rows: 1

   * - Net
     - follower a
     - follower b
   * - first
     - 74 fF
     - 73 fF
   * - mirror
     - 90 fF
     - 84 fF
   * - tail
     - 56 fF
     - 51 fF
   * - zero
     - 125 fF
     - 125 fF
   * - out
     - 314 fF
     -

With the layout key on the core's [[cell]] in ``signoff/thamax.toml``, the development runs below compare the extracted core with the schematic at the sizes of the same commit (``signoff sim``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, schematic
     - tt, extracted
     - slow_cold, extracted
     - fast_hot, schematic
     - fast_hot, extracted
   * - core_loops win_a / win_b (deg)
     - 60.85 / 60.85
     - 59.93 / 60.17
     - 62.94 / 63.17
     -
     - 57.63 / 57.86
   * - core_loops cross_a / cross_b (deg)
     - 59.59 / 59.59
     - 58.85 / 58.89
     - 62.42 / 62.49
     -
     - 56.92 / 56.97
   * - rectify error_pct, A = 100 mV
     - -0.186
     - -0.235
     - -0.415
     - 0.829
     - 0.781
   * - rectify error_pct, A = 300 mV
     - -0.165
     - -0.181
     - -0.166
     -
     - -0.086
   * - rectify error_pct, A = 10 mV, 1 kHz
     - 5.30
     - 5.26
     - 2.54
     - 18.93
     - 19.12

The layout costs about 1 degree of margin and moves the 100 mV error by about -0.05 %. The 10 mV stretch row is missed on the schematic as well, so that miss belongs to the follower and not to the layout. The startup bench at tt gives 21.0 us with the extracted core. splitter_loops at tt finds no operating point with the extracted core (its dm loop reads -37 dB at dc, and gmin and source stepping fail), while on the schematic its dm margin reads 58.0 deg and its cm margin is not found either. The nodesets of that bench still describe the former core, which had no first_src or mirror_src nodes.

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
