Design notes
============

These notes hold the sizing data behind the circuit and every design failure we met on the way, each with its cause and fix. Figures quoted here name the bench and corner that made them. Runs made with ``signoff sim`` are development runs of one bench at one corner. The sign-off figures are in the README.

Operating-point table
---------------------

The kit's vth0 says little about the gate voltages at our current densities, so the sizing started from a table of VGS (nfet_01v8) and VSG (pfet_01v8) against gm/ID. Each device is 10 um wide, with its source on its body and 0.6 V across it. The table below is written by ``benches/op_table.py``, so the NMOS figures carry no body effect. A pair whose sources sit 0.3 to 0.6 V above vss needs a few tens of mV more than the table gives. Note that pfet_01v8 in this model tops out near gm/ID = 16, so its column at 18 lands deep in subthreshold and should not be used.

.. include:: op_table.rst

Two facts from the table shaped the whole design. The pfet_01v8 VSG is 1.0 to 1.3 V at tt and 1.1 to 1.4 V at slow_cold (ss, -20 C), which is far more than the plan assumed. An NMOS pair in weak inversion sits at 0.6 to 0.7 V.

Levels at the lowest supply
---------------------------

At slow_cold and 1.62 V the winning follower's gates reach 1.3 V at full scale. With the pair in weak inversion at L = 8, its common source sits near 0.61 V there, so both pair drains (the first-stage node and the mirror node) must stay at or above about 0.70 V. That leaves at most 0.92 V of VSG for the output device and for the mirror. The first cut had both at L = 0.5 near 1.1 V, so the pair went into triode above about 1.15 V and out stopped at 1.24 V.

The follower keeps its form, and each device is placed where the levels allow:

- The output device is at L = 0.18 (270 um in 30 fingers), which needs about 0.90 V of VSG at slow_cold full scale. Its mismatch is divided by the first stage's gain, so the short channel costs no offset.
- The mirror runs in deep weak inversion (560/0.5, 1 uA a device at tt), which puts it below the output device in VSG and gives it the area that matching needs.
- Wide-swing cascodes (4/1 on pcas) hold both mirror devices at about 0.3 V of VSD, so the mirror's output device does not see the first-stage node on its drain.
- The output device's VSG follows the mirror's over the corners, so that the pair's two drains stay within about 60 mV of each other. This is what sets the followers' common offset, described in the next section.

At slow_cold and x = +300 mV, development runs of the core alone with ideal inputs read the first-stage node at 0.718 V and the mirror node at 0.789 V (0.728 and 0.782 V with the earlier L = 0.15 output device). function_corners reads within 0.72 % at every corner (sign-off run in the README).

Common offset of the followers
------------------------------

The winning follower's systematic offset is shared by both paths, so it moves the mean output one to one (c = (oa + ob)/2 in the architecture). The offset bench prints it as common_offset_mv, and its budget is 0.3 mV at every corner. The splitter's own common mode is under 0.04 mV on the nominal die, so c is the follower's.

The pair's drains sit at vdd less the mirror's VSG (the mirror node) and vdd less the output device's VSG (the first-stage node). With gm/gds near 280, the pair turns their difference into about 3.7 uV of input offset per mV. The mirror is a long device in deep weak inversion at a fixed VSD, and the output device carries 45 to 53 uA with vdd - out across it. We first had the output device at L = 0.15 with its VSG set equal to the mirror's at tt, and c read +0.81 mV at fast_hot and +1.02 mV at the fast crossing with the passives high. Device sweeps of the two alone showed where the spread came from:

- The L = 0.15 device sits on the steep part of the threshold roll-off, so the ff corner's shorter poly lowers its VSG much more than the mirror's. From ss to ff at 1.8 V and 27 C, c moved by 0.53 mV.
- Its DIBL is large. Its VSG falls by 0.15 V from 0.2 V to 1 V of VSD, and that VSD follows the supply, while the cascoded mirror does not see it. From 1.62 to 1.98 V, c moved by another 0.3 mV.
- Temperature moved c by 0.1 to 0.2 mV from -20 to 85 C.

Changing the mirror's L at a fixed 280 um2 (0.3 to 1 um) barely moved the spread (1.0 to 1.4 mV), because most of it was the output device's. At L = 0.18 both short-channel effects are about half as large, and the width (270 um) puts c in the middle of the corners. L = 0.2 tracks a little better, but its VSG puts the first-stage node at 0.68 V at slow_cold full scale, below what the pair needs. The development runs below are ``signoff sim signoff/thamax.toml offset --corner ... --samples 0`` (and the crossings configuration) with the extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - c, output device 120/0.15 (mV)
     - c, output device 270/0.18 (mV)
   * - tt
     - +0.228
     - -0.058
   * - slow_cold
     - -0.090
     - -0.255
   * - fast_hot
     - +0.809
     - +0.226
   * - slow_passives_low
     - -0.074
     - -0.240
   * - fast_hot_low (crossing)
     - +0.561
     - +0.139
   * - fast_passives_high (crossing)
     - +1.019
     - +0.226

The positive c of the L = 0.15 sizing had hidden part of the crossover loss. With c near zero, mean_error at 100 mV reads -0.74 % at tt and -1.26 % at slow_passives_low, and the stretch row at 10 mV reads -1.56 % at tt (3.4 % before), in the sign-off run in the README with the slow CM correction in place. The table above comes from development runs before that correction, whose splitter common mode is under 0.03 mV on the nominal die. In the sign-off run c reads -0.082, -0.279, +0.193 and -0.272 mV at the four corners. The longer device also cost follower margin, which is described under the design failures.

Sizes
-----

Each netlist carries the reason for every size beside the device. The main choices are below, with operating points at tt from development runs (``signoff sim``) of the whole circuit.

.. list-table::
   :header-rows: 1

   * - Block
     - Device
     - Size
     - Operating point at tt
   * - bias
     - reference diode
     - nfet 4/1 with a 72 kOhm drain resistor
     - 5 uA, VGS 0.673 V
   * - splitter
     - input pair
     - nfet 200/4, nf = 10, a side (800 um2)
     - 3.65 uA a side, gm 88.7 uS
   * - splitter
     - folding sources
     - three pfet 79/17 in series a side (4029 um2)
     - 6.0 uA
   * - splitter
     - fixed and controlled sinks
     - two nfet 13/18 in series (468 um2), and nfet 2/18
     - 1.42 uA, and 0.81 to 0.92 uA (over a third of the branch)
   * - splitter
     - drivers, loads, Miller
     - nfet 5/0.5, pfet 20/1, 1.46 pF with 25 kOhm
     - 10 uA
   * - splitter
     - Rin, Rref, Rf, Cf
     - 450, 460, 920 kOhm at w = 0.69, 0.78 pF
     - signal pole at 220 kHz
   * - splitter
     - CM sense
     - two res_xhigh_po 7.75/387.5 (100 kOhm, 3000 um2), 0.4 pF across each
     - balance sigma 0.12 %
   * - splitter
     - fast CMFB
     - current-mirror OTA, pair 8/4, PMOS 12/3 with 2/1 cascodes, sink mirror 1/10, lag-lead 80 kOhm with 2 x 12 pF
     - 0.9 uA tail, 0.52 uA a load
   * - splitter
     - slow CM correction
     - preamplifier nfet 100/10, nf = 10 (1000 um2) with 5.7 MOhm loads and 5 pF across them, steering pair nfet 4/4, 1 MOhm into the preamplifier
     - 0.24 uA and 0.15 uA tails, the fast offset divided by about six
   * - core
     - follower pair
     - nfet 40/8, nf = 4 (320 um2), tail 1.44/1
     - 0.85 uA a side, gm/ID near 23
   * - core
     - mirror and cascodes
     - pfet 560/0.5, nf = 56 (280 um2), cascodes 4/1
     - pole near 2 GBW
   * - core
     - output device
     - pfet 270/0.18, nf = 30
     - 0.90 V of VSG at slow_cold full scale
   * - core
     - Cc, zero resistor
     - 2.2 pF MIM (0.22 CL), 6.5 kOhm
     - GBW near 1.2 MHz, zero at 10 GBW or above
   * - core
     - clamp
     - sense 9/0.18, steering 3.5/1, clamp 7.5/1
     - loser held near 0.7 of its release current
   * - core
     - shared sink
     - nfet 38.4/1, nf = 4
     - 48 uA, gm of the output device for p2
   * - core
     - hold switch
     - pfet 40/0.5, nf = 8, drain on first
     - off, 0.73 pA into first; on, first 3.0 mV below vdd
   * - splitter
     - DM trim pair
     - nfet 26/4 a side, tail 1.586/4
     - 0.13 of the input pair, 0.95 uA of tail
   * - splitter
     - CM trim pair
     - nfet 20/10, nf = 2, a side, tail of five 0.42/2.6 in series
     - a fifth of the slow preamplifier, 48 nA of tail
   * - splitter
     - slow path loads and steering pair
     - res_xhigh_po 5.2 MOhm, nfet 40/4
     - 0.7 V drop, tail VDS above VDSAT at slow_cold with the coefficient
   * - trim
     - DAC unit and step resistor
     - nfet 2/20 a unit, bit k one device of 2^k units, 54 kOhm
     - 7.8 nA a unit, about 0.43 mV of Vt a code

Cc is 0.22 CL and the zero sits at or above 10 GBW, as the specification gives them. A sizing with Cc at 2.7 pF and the zero at 6 GBW in the left half-plane had about 6 deg more margin (see the design failures), and was not kept.

Path offset budget
------------------

The offset bench prints the shares of the splitter and of the core. With the splitter's pair at 800 um2 and the core's mirror at 280 um2, the sign-off run in the README reads a path sigma of 0.83 mV at tt and 0.78 mV at slow_cold over 30 samples, of which the core's share is 0.61 and 0.57 mV and the splitter's 0.58 and 0.57 mV. The splitter's design estimate is 0.195 mV input-referred: pair 0.168, folding sources 0.067, fixed sinks 0.036, controlled sinks 0.059 and sense resistors 0.027 mV.

Common mode across mismatch
---------------------------

Write the two paths' offsets oa and ob. The output is c + \|x - d\|, with the common offset c = (oa + ob)/2 and d = (ob - oa)/2, so the mean follows c one to one and the lobes follow d. The offset bench prints c as common_offset_mv, from the mean of out at x = +20 and -20 mV less the signal (20 mV times the splitter's gain, measured in the same run), and the splitter's dc balance as balance_dc_pct. Almost all of c across mismatch is the splitter's output common mode, which the CMFB sets.

Before this revision the CMFB was a current-mirror OTA of small devices alone, and the offset bench at tt (``signoff sim signoff/thamax.toml offset --corner tt``, 30 samples, commit 90c162a) read a c sigma of 2.17 mV, with splitter_cm_mv at 2.19 mV sigma and the dc balance between -0.93 and +0.57 %. The earlier notes read "every sample's splitter common mode stays within 4.8 mV of vcm" as a pass. It was a range rule. The common mode adds to the mean one to one, so 4.8 mV is 7.5 % of the mean at 100 mV, and the 2.2 mV sigma put the mean error's sigma near 2.2 % at 100 mV and 21 % at 10 mV.

The shares below are estimates. Each is the change of c for 1 mV in series with one gate, from the offset bench at tt on the nominal die, times the kit's vth0 sigma for that device (3.36 mV um for nfet_01v8 and 5.86 mV um for pfet_01v8, over the square root of W L). Devices whose share is under 0.01 mV are left out.

.. list-table::
   :header-rows: 1

   * - Device
     - Before: sensitivity, share
     - After: sensitivity, share
   * - fast pair xcmref, xcmsen (8/4)
     - 1.00, 0.59 mV each
     - 0.16, 0.095 mV each
   * - fast PMOS loads xcmpref, xcmpsen, xcmpout, xcmpmir (12/3)
     - 0.74, 0.73 mV each
     - 0.15, 0.14 mV each
   * - fast sink mirror xcmnmir, xcmnout
     - 0.28, 0.42 mV each (0.5/10)
     - 0.075, 0.08 mV each (1/10)
   * - preamplifier xa1sen, xa1ref (100/10)
     -
     - 0.84, 0.089 mV each
   * - steering pair xcorsen, xcorref (4/4)
     -
     - 0.043, 0.036 mV each
   * - all, root sum of squares
     - 1.78 mV
     - 0.36 mV

The estimates take vth0 alone. On the same seeds the sampled spread of splitter_cm_mv was 2.19 mV against 1.78 mV before, and it is 0.45 mV at tt and 0.43 mV at slow_cold against 0.36 mV now (sign-off run in the README), so the kit's other mismatch terms add about a quarter in both. The preamplifier's 5.7 MOhm loads add about 0.06 mV by hand (a ratio sigma of 0.19 % over a gm/ID near 25).

The loads set the old figure, because their share scales with their gm over the pair's, and the pfet_01v8 loads sit near gm/ID 18. They cannot go to a low gm/ID, because their VSG sets the pair's drains, which already sit about 0.15 V above the pair's common source at slow_cold. They cannot grow much either, because their gates are the fast amplifier's internal poles, and by hand four times the area puts those poles near the CM crossover (about 500 kHz). The pair cannot grow far, because its gate sits behind the sense divider.

So the fast amplifier stays small and fast, and a slow path beside it takes out most of its offset. A preamplifier with large input devices (1000 um2 each) and 5.7 MOhm resistor loads compares cmsense, filtered by 1 MOhm into its own gate capacitance, against vcm. A small pair on its outputs steers current into the fast amplifier's loads. That pair's drains sit on the cascode sources rather than on the diodes, so it stays saturated whatever the preamplifier does. At dc the slow path multiplies the fast pair's gain by about six (the fast pair's sensitivity fell from 1.00 to 0.16), and the preamplifier's own offset comes mostly from its large pair and its resistors, whose mismatch is divided by the pair's gm/ID. The slow path's dominant pole is 5 pF across the preamplifier's outputs, a differential state that starts at zero with the supply.

The steering pair has a sixth of the fast pair's tail, so by hand the slow path can shift the common mode by about 10 mV at most. It cannot override the fast loop when that loop is driven far from balance during start-up. The margin and settling figures are in the README, and the design failures below describe the versions that did not hold.

The sense resistors set outp against outn (the dc gain on each side follows their ratio), so each is 3000 um2, which gives a balance sigma of 0.12 % at the kit's res_xhigh_po matching (4.64 % um over the square root of W L for one resistor). They are 100 kOhm, so that their own capacitance to the substrate (about 0.3 pF each) stays clear of the CM crossover. At 284 kOhm and 3000 um2 the CM loop fell into a limit cycle at slow_passives_low. The 100 kOhm load on each output lowered the DM loop's dc gain by about 6 dB (96 dB at tt), which moves the splitter's gain by far less than the mean error budget. The sign-off run reads balance_dc_pct within -0.20 and +0.27 % in every sample at tt and slow_cold, with a sigma of 0.11 to 0.12 %. Another draw of 30 samples on the same netlists (``signoff sim signoff/thamax.toml offset --corner tt,slow_cold --seed 3``) read a c sigma of 0.58 mV at tt and 0.54 mV at slow_cold, splitter_cm_mv at 0.42 and 0.40 mV, and balance_dc_pct within -0.28 and +0.25 %.

``make yield`` ran the rectify bench over the same 30 samples at tt and slow_cold on commit b9c8100 (datasheet, and ``doc/rectify_spread.rst``). At 100 mV the mean error's sigma is 0.82 % at tt and 0.79 % at slow_cold, against 2.2 % on 12 seeds before, but 4 and 5 of the 30 samples still lie beyond 2 %, and 11 to 12 have lobes beyond 1 %. At 10 mV and 1 kHz the sigma is 7.1 and 6.7 %, and 17 and 19 samples lie beyond 5 %. The mean across the samples sits about 0.4 % below the nominal die's (-1.13 against -0.74 % at tt), and that shift has not been split into its causes. These are the untrimmed figures that the trim must null. On commit 16f8049, with the trim built and codes at 0, ``make yield`` drew the samples afresh and read a sigma of 0.85 and 0.80 % at 100 mV and 8.9 and 8.3 % at 10 mV. After the trim search on each sample every die holds the mean error within 2 %, the lobes within 0.46 % and the 10 mV error within 1.9 % (datasheet, and ``doc/rectify_spread_trimmed.rst``).

At the signal frequency the slow path is not idle. By hand its gain at 10 kHz is about 2.2 at -48 deg beside the fast path, which turns the small common-mode residual that the single-ended drive leaves at the fundamental. The nominal splitter_balance at 10 kHz moved from +0.03 % to -0.11 % at tt and -0.17 % at slow_cold (sign-off run), against its 0.5 % limit. A development run at tt with the steering pair's tail off read +0.026 %, and one with the old 284 kOhm sense resistors read -0.112 %, so the resistors are not the cause.

Crossover loss
--------------

The loss at each crossing turned out to be set by how the new winner's output device current grows, and not by the clamp's travel in volts. The output device is in weak inversion, so its current grows exponentially, and the loss scales with the logarithm of the ratio of half the sink current to the loser's held current, over GBW. The tails went from 1.5 to 2 uA, which raises GBW, and the steering and clamp devices release the loser near 8 uA at tt. Split from the saved waveforms of development runs (with 2.5 uA tails and 2.7 pF), the crossover loss at 100 mV fell from about -1.5 % to about -0.75 % at every corner. The tails are now 1.8 uA, which gave back part of the follower margin lost to the longer output device (see the design failures) and adds about 0.08 % of loss.

Hold switches
-------------

Each follower has a pfet from its first-stage node to vdd, with its gate on hold_n (holda_n for follower a, holdb_n for b). With hold_n low the node is pulled up to vdd, the output device is off, and the other follower alone drives out, so holdb_n low gives out - vcm = oa at x = 0 and holda_n low gives ob. In hold the switch carries the pair's current from the tail (up to 1.8 uA) and the clamp's, which rises to about 9 uA once the output device is off. The switch is 40/0.5 in eight 5 um fingers, so the node stays within 3.7 mV of vdd at slow_cold. Off, any current it leaks into the first-stage node is a common offset of I/gm1 (1 nA is about 45 uV of c), so L is 0.5 um and its drain, on the first-stage node, is the inner diffusion of every finger pair.

The hold bench (``benches/hold.sp``, in signoff/thamax_core.toml, run with ``signoff sim`` because no row reads it) drives the core and its bias like model_core, through the splitter's output impedance into 10 pF. At x = 0, +20 mV and -20 mV it reads out with no hold, with holdb_n low and with holda_n low in turn. The held output device's current and the off switch's leakage come from bench copies of those devices at the voltages of the core's nodes, because device currents are not visible in an extracted core. ``benches/drive_copies.py`` writes the copies from the xdrive and xhold lines of ``spice/thamax_core.sp`` as they stand, so a resized device is copied at its new size; at tt the bench printed the figures of the table below to the printed digit with these copies as with the hand-written ones they replaced (``signoff sim signoff/thamax_core.toml hold --corner tt``). The leakage is read at the source-drain voltage that an off switch sees in operation, the larger of either follower at the three inputs. The table gives the runs on the extracted core (``signoff sim crossings/thamax_core.toml hold``, which adds slow_passives_low), with both followers alike to the printed digit.

.. list-table::
   :header-rows: 1

   * - Corner
     - oa and ob (mV)
     - first below vdd in hold (mV)
     - held output device (nA)
     - match to the plain winner (uV)
     - off switch VSD (V)
     - off leakage (pA)
   * - tt
     - -0.099
     - 3.0
     - 0.008
     - 28
     - 0.73
     - 0.73
   * - slow_cold
     - -0.283
     - 3.7
     - 0.0006
     - 16
     - 0.90
     - 0.93
   * - fast_hot
     - 0.158
     - 2.7
     - 8.9
     - 45
     - 0.51
     - 1.3
   * - slow_passives_low
     - -0.281
     - 3.7
     - 0.0006
     - 16
     - 0.90
     - 0.90

The held output device passes at most 8.9 nA of the sink's 48 uA. At every corner but fast_hot the leakage is close to the 1 pS gmin that ngspice puts across each junction, so the device itself leaks well under 1 pA there, and at fast_hot it is about 0.8 pA, three decades under the 1 nA limit. The offset bench's nominal c is unchanged to the printed digit (-0.082 mV at tt, 0.193 mV at fast_hot), and with the switch's drain moved to vdd, 10 samples at tt on the schematic gave the same c and path offset in every sample.

Note that a hold hands the loser's share of the sink to the other path. When a wins at x = +20 mV without a hold, b's clamped output device still carries 4 to 8 uA, and follower a's output sits 16 to 45 uV away from its reading under hold_b, because its output device then carries the whole sink and its first-stage node moves by a few mV, which the pair turns into about 4 uV of offset per mV (see the mirror's comment in spice/thamax_core.sp). The column "match to the plain winner" is the largest of these differences over the three inputs. oa and ob as read under a hold therefore differ from the paths' offsets in normal operation by this much.

The new devices change the order of the devices in the extracted core, so the fixed seeds of the offset rows assign their draws differently. On the first extraction with the switches, 30 samples read a c sigma of 0.69 mV at tt and 0.64 mV at slow_cold, and a path offset sigma of 1.03 and 0.94 mV. Those are a new draw of the same spread, not an effect of the switches, as the null run above shows.

Loop benches and their operating point
--------------------------------------

A plain operating point of any bench with the splitter in it either falls back to a transient or lands in a false state of the poly resistors. The first cut got around it with nodesets fitted per corner, which hold neither under mismatch nor with the extracted core. The loop benches (splitter_loops, core_loops, core_alone and splitter_zout) now make their own operating point. Each deck first runs a transient from all nodes at 0 with a 10 us supply ramp, writes its last point to an ASCII raw file, and calls ``benches/nodesets.py``, which writes a copy of the deck without its control section and with a ``.nodeset`` for every node voltage of that point. The deck sources the copy, and its op and ac runs start from the state the circuit really settles into.

core_loops holds three copies of the whole circuit (bias, splitter and core), so each follower is driven by the splitter's own output impedance at every frequency. Copy 1 has a winning and is broken at fba, copy 2 has b winning and is broken at fbb, and copy 3 is broken at fba and fbb together by one probe. Copy 3's input is swept in dc from 0.997 to 1.003 V in 20 uV steps, and the sink share of each output device is read from bench copies of the output devices at the same gate and drain voltages. For the 3:1, 1:1 and 1:3 shares, the deck takes the sweep point nearest to the share and sources a copy whose nodesets are that exact dc solution, because Newton does not find a crossover state from nodesets even 1 mV of x away. No margin is printed unless out tracks the larger splitter output within 2 mV and each splitter's common mode is within 10 mV of vcm.

The bench copies of the output device are not written in the deck by hand. ``benches/drive_copies.py`` takes the one xdrive line of ``spice/thamax_core.sp`` as it stands, device and parameters, and adds the two copies to the deck that ``nodesets.py`` copies, so a resized output device is copied at its new size. The copies enter with the first sourced copy, since the first transient does not read them. core_loops at tt prints every figure as it did with the hand copies (win_a_pm 56.2269, win_b_pm 56.2011, cross_a 57.2776 and cross_b 57.2625 deg).

core_alone drives the core with its bias from bench sources, each through R0 + (Rhf || L), which follows the splitter's measured closed-loop output impedance (bench splitter_zout, run with ``signoff sim`` because no row reads it) within 11 % from 300 kHz to 10 MHz. At 1 MHz, near the follower's crossover, that impedance is 5.6 kOhm at +39 deg at tt.

Layout of the core
------------------

The core is drawn by ``layout/thamax_core.py`` in klayout.db, and ``make layout`` writes ``build/gds/thamax_core.gds``. The script reads every W, L, nf, resistor w and l and MIM w and l from ``spice/thamax_core.sp``, so a resize needs no edit of it. A change of topology does, because the floorplan names its devices.

The cell is a stack of levels with a routing channel between each two. From the top:

.. list-table::
   :header-rows: 1

   * - Level
     - Contents
   * - mirror
     - xload_diode and xload_out of both followers in units of two fingers, in ABCDDCBA blocks split into rows of at most 130 um (two rows at today's sizes), with a dummy at each end of each row. The cascodes stand at the right-hand end of the last two rows, xcasc_diode of both followers above their xcasc_out, and the hold switches flank the two xcasc_out, whose drains are on the same first nets.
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

The sign-off run of ``signoff/thamax_core.toml`` in the README passed DRC, LVS, extraction and the planted fault on a cell of 123.5 by 107.6 um (13,288 um2). With the resized core (output device 270/0.18, cascodes 4/1), ``signoff run signoff/thamax_core.toml`` passes again on a cell of 125.3 by 108.4 um (13,588 um2) with 1292 fF of wiring, and no edit of the script. With the hold switches beside the output cascodes it passes on a cell of 125.3 by 109.2 um (13,689 um2). Placed at the ends of the output row instead, they had widened the cell to 138.4 um. The figures below were taken with ``signoff run signoff/thamax_core.toml --only drc,lvs,pex,faults`` when the script was redrawn, at the sizes of the previous revision (mirror 800/0.5, tails 1.5 uA, Cc 2.2 pF).

.. list-table::
   :header-rows: 1

   * - Item
     - Result
   * - size
     - 138.3 by 107.6 um (14,881 um2), against 274.6 by 135.9 um (37,324 um2) for the first drawing of those sizes
   * - drc
     - no violation in the KLayout deck or Magic's full rules
   * - lvs
     - match
   * - pex
     - 1531 fF of wiring (2612 fF before)
   * - planted fault (input_finger)
     - caught by lvs (16 nfet_01v8 in the layout against 15 in the schematic)

The main nets carried the following extracted capacitance to all other nets at those sizes, from ``signoff extract signoff/thamax_core.toml thamax_core``, for follower a and follower b.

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

With the layout key on the core's [[cell]] in ``signoff/thamax.toml``, the development runs below (``signoff sim``) compare the schematic, the first drawing and this drawing, all at the sizes of the previous revision.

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

The drawing costs about 1 degree of follower margin at fast_hot instead of about 2, and 0.07 % of mean error at slow_cold instead of 0.09 %. The mean error at slow_cold of those sizes was almost all the circuit's own (-1.91 % on the schematic). It was brought to -0.40 % (sign-off run) by the splitter's smaller Cf and the core's faster crossover, described under the sizes and the design failures.

Behavioural model
-----------------

``model/thamax.va`` is a Verilog-A model of the whole rectifier with the pins of thamax. OpenVAF compiles it (``make model`` writes ``build/model/thamax.osdi``), and it uses no events, so it runs as a continuous-time device in ngspice. Its equations follow the circuit block by block.

* The in pin sinks (V(in) - V(vcm)) / r_in. r_in is the input resistance that the source sees, near 680 kOhm at tt and not Rin's 450 kOhm, because the summing node follows a third of x in the fully differential loop.
* The splitter is one pole at ``pole`` from V(in) - V(vcm) to x_f, and its outputs are vcm + vcm_error +/- gain x_f. ``gain`` is taken from the pin, so the loading of the 10 kOhm source comes from r_in.
* Follower k sees in_k = splitter output + offset_k. Its first stage gives a rate of slew tanh(Vid rate / slew) (V/s), which is Itail tanh(Vid / 2 n UT) / Cc with the tail current and Cc lumped. slew is slew_rise for a positive Vid and slew_fall for a negative one.
* Each follower's first-stage node is a state between 0 (its clamp) and ``travel`` (its output device turned on). The node moves against out through Cc, so it integrates the follower's rate less the rate of out. The winner's node therefore stays at turn-on, and the loser's runs into its clamp. Stiff one-sided conductances hold the two stops.
* out moves at the larger rate of the followers whose nodes have turned on, blended over the last 1 mV of travel. With neither on, the sink pulls out down at slew_fall. The pin drives out through 100 Ohm.
* The supply pin draws supply_current, and ibias sinks through 100 kOhm.

The crossover loss comes out of these equations. After a zero crossing, the new winner's node starts from its clamp with Vid growing as 2 S t, so it turns on after about the square root of travel / (rate S), and the loss scales with f / A.

Fit
~~~

The model bench (``thamax/model.py``, bench model in ``signoff/thamax.toml``) runs three block simulations of the transistors at each corner, through signoff's header and netlist, so the core is the extracted one.

.. list-table::
   :header-rows: 1

   * - Deck
     - Drives
     - Gives
   * - ``benches/model_dc.sp``
     - the whole circuit at x = +20 and -20 mV through 10 kOhm, then a 20 mV tone at 50 kHz
     - r_in, gain, vcm_error, offset_a, offset_b and supply_current from the two dc points, and pole from the tone's phase lag
   * - ``benches/model_core.sp``
     - the core and its bias, each input through the splitter's output impedance as in core_alone: 200 mV steps up and down, a 4 mV step, then an antiphase 50 mV sine at 10 kHz
     - slew_rise and slew_fall (20 to 80 % of the step), rate (ln 9 over the 10 to 90 % time of the small step), and the crossing deficit of the sine with the core's dc offsets taken out
   * - ``benches/model_crossing.sp``
     - the model, with its splitter made ideal and its offsets at zero, on the same 50 mV sine
     - travel, found by bisection so that the model's crossing deficit equals the transistors'

travel is thus an effective figure. In a development run of the rectify bench at tt with the first-stage nodes saved (``signoff sim``, extracted core), the transistors' node travelled about 135 mV from the clamped level to the winner's level, while the travel fitted at tt by ``make model-fit`` is 183 mV, because the clamp's steering current must be overcome before the node moves and the output device turns on gradually. The fit is made at 50 mV, away from the 100 mV at which the model is judged.

The bench then runs the transistors' rectify deck and the model at 100 mV and 10 kHz, both measured by ``thamax/measure.py``, and prints agreement_pct from the committed constants in ``model/corners.sp``. It also prints every fitted constant beside the committed one with their gap, and the agreement that the fitted constants would give. ``make model-fit`` runs the same bench at the four corners and rewrites ``model/corners.sp`` from the fitted constants. Nothing in CI rewrites that file, so a circuit change that moves a constant fails model_agreement, or the project's row model_constants on the largest gap, until the constants are refitted and committed.

A 5 % long Rf on the outn side (``tests/faults/rf_long.patch``) moved the transistors' error at tt from -0.21 % to +3.06 %, and the fitted gain from 1.0147 to 1.0477 (``signoff sim signoff/thamax.toml model --corner tt`` on a patched copy). That is twice the 1.5 % estimated by hand in the design review, because the long Rf raises the gain of the whole differential loop and not only of outn.

Offset trim
-----------

Each trim is a DAC of a sign and a 6-bit magnitude (``thamax_trim_dac`` in ``spice/thamax_trim.sp``) that sets the gate difference Vt of an auxiliary pair. The DM pair sits beside the splitter's input pair on the folding nodes, and the CM pair beside the slow CM correction's preamplifier. Each pair is a fraction of the pair it trims, at the same density and length, so the correction is that fraction of Vt at every corner. The DM pair is 0.13 of the input pair (W = 26, L = 4, 0.95 uA of tail), and both folding sources carry half of its tail more, so the controlled sinks keep their share. The CM pair is a fifth of the preamplifier (W = 20, L = 10, nf = 2), with a tail of five of the preamplifier's tail devices in series (48 nA). Its drain current adds a fifth to the current in the preamplifier's loads, which are 5.2 MOhm (from 5.7) so that their drop stays near 0.7 V, and the steering pair is 40/4 (from 4/4) for a lower VGS. Both changes came from ``make tc-crossings`` (see the design failures).

Vt is the current of the units that are on times a 54 kOhm resistor of res_xhigh_po, so it follows the resistor's corner (and in silicon its temperature coefficient, which ngspice drops). A unit is an nfet_01v8 of W = 2 and L = 20 at 7.8 nA, and bit k is one device of 2^k units. The units' gates hang on a diode of 32 units fed with 250 nA from a stack of four W = 1, L = 1 pfets on pbias. In a sweep of the bias alone at the four corners that stack stayed within 3 % of its tt current, while a single W = 0.42, L = 20 device on pbias moved from 30 to 49 nA. Every unit conducts at every code. A PMOS pair steers its drain to the sum node, whose current flows from vcm through the step resistor, or straight to vcm. The sign swaps which of the sum node and a quiet node (its own 54 kOhm to vcm, never any current) drives each output. At code 0 no current reaches either resistor, so both outputs sit on vcm (Vt read 0.002 uV at tt). The vcm pin supplies 63 units (0.49 uA) for each DAC at every code.

A unit of 40 um2 has a current sigma near 1.6 %, so the carry from 31 to 32, with 63 units' mismatch in it, has a DNL sigma near 0.13 LSB. The trim_dac bench steps both DACs through all 127 codes in one transient and reads Vt at the end of each 2 us code. Over 30 samples at tt the least step read 303 uV for DM and 318 uV for CM, against a mean step of 390 to 478 uV (``signoff sim signoff/thamax.toml trim_dac --corner tt --samples 30``). The mean step's own sigma is 4 % across samples, mostly the reference stack's mismatch, which the trim search measures on each die.

The step and range at out come from the trim bench of the sign-off run of commit 16f8049, which reads codes +63 and -63 of each trim on the nominal die (next section):

.. list-table::
   :header-rows: 1

   * - corner
     - DM range (mV)
     - DM mean step (uV)
     - CM range (mV)
     - CM mean step (uV)
   * - tt
     - 4.22
     - 66.9
     - 3.95
     - 62.7
   * - slow_cold
     - 4.27
     - 67.8
     - 4.44
     - 70.6
   * - fast_hot
     - 4.04
     - 64.1
     - 3.37
     - 53.5
   * - slow_passives_low
     - 3.18
     - 50.5
     - 3.22
     - 51.2

The range is the lesser of the two half spans, and the mean step is the span from -63 to +63 over 126 codes. The pair's tanh compression takes about 5 % off the full-code step at -20 C, so the step near code 0 is larger than the mean. slow_cold and slow_passives_low differ only in the resistors (2300 against 1700 ohm/sq), so the window between the 80 uV step and the 3 mV range is set by that ratio and the compression together. With about 5 % of compression at -20 C the step near code 0 at slow_cold is near 71 uV for DM and 74 uV for CM by hand, and the range at slow_passives_low holds 6 % above 3 mV.

From vdd the two DACs take 0.29 uA each (the reference stack and the kick's sense leg), and the pairs 0.95 and 0.05 uA, about 1.6 uA in all at every code. The rectify bench at tt on the schematic reads 220.2 uW against 217.5 uW before.

At code 0 the pairs add their own mismatch. The DM pair's 0.47 mV of gate difference sigma moves each path by about 0.16 of it, 0.075 mV at out, and d by as much, so path_offset gains 0.15 mV in quadrature with 0.83 mV (0.84 mV). The CM pair's 0.34 mV moves c by about 0.15 of it, 0.05 mV in quadrature with 0.45 mV (0.453 mV).

Trim search
-----------

The trim bench (``thamax/trim.py``, a command bench of signoff/thamax.toml) is the test program of a production tester. It runs its decks through signoff's header and netlist, so each sample keeps its own mismatch. One transient of the whole circuit at x = 0 (in at vcm through 10 kOhm, 10 pF on out, the offset bench's supply ramp and bias) steps through six states and averages out - vcm over the last 10 us of each plateau. hold_a comes first, to 130 us, and reads ob. hold_b follows for 40 us and reads oa. With hold_b held, DM +63 and -63 get 30 us each and CM +63 and -63 get 80 us each, because a CM code moves the slow CM correction, whose closed-loop time constant is about 6 us. Each window is read as two halves, and the run fails if they differ by more than 3 uV (a twentieth of a step). A dc reading takes a maximum time step of 1 us, which gave the same readings as 100 ns to 1e-8 V.

From the readings, c = (oa + ob)/2 and d = (ob - oa)/2, and each step is its span over 126 codes. The codes are -c over the CM step and d over the DM step, rounded and clipped to +/-63. A second run with those codes reads the residual c and d from one hold_a and one hold_b plateau. At tt on the nominal die the residual run is repeated at -20 and 85 C with the codes found at 27 C, once as simulated and once with the applied correction scaled by R(T)/R(27 C) - 1 from the kit's resbody card (tc1 = -2470 ppm/K and tc2 = 2.7e-6 at the nominal sheet resistance), which ngspice drops.

A hold reads a path's offset with the other follower's output device off, so its winner carries the whole sink, as at the offset bench's x = +/-20 mV. In normal play at x = 0 the clamped loser still carries 4 to 8 uA, and the hold bench reads out within 16 to 45 uV of the plain winner (see above). That gap is part of what the residual rows hold.

In the sign-off run of commit 16f8049 the nominal die's residuals are within 0.01 mV at every corner. Over the 30 samples at tt the residual c spans -0.044 to +0.055 mV and d -0.045 to +0.048 mV, against 0.1 mV. The codes found span -18 to +10 for DM and -13 to +18 for CM, and the steps read on each die 61 to 72 uV for DM and 54 to 74 uV for CM. The residual c exceeds half a step on several samples (0.055 mV at most, against about 0.03 mV), because the DAC's steps near code 0 differ from the mean step that the search divides by, and because a hold reads each path with the whole sink. A second step of the search from the residual run would pull it in, at the cost of a third run a sample. On the nominal die the trim at 27 C moves by +0.015 mV of c at -20 C and -0.017 mV at 85 C once the coefficient is applied (as simulated, +0.003 and +0.041 mV). The nominal die's correction is only two codes. For a correction of k codes the coefficient moves out by k times the step times R(T)/R(27 C) - 1, +11.7 % at -20 C and -13.4 % at 85 C with the nominal sheet, so a full-range correction of 3 mV drifts by about 0.4 mV over the temperature range. The datasheet states this.

Another draw of 30 samples at tt (``signoff sim signoff/thamax.toml offset trim --corner tt --seed 3``, commit 16f8049) reads path_offset sigma 1.09 mV, c sigma 0.49 mV, the dc balance within -0.14 to +0.22 %, and the residuals within -0.041 to +0.068 mV for c and -0.046 to +0.046 mV for d.

trim_rectify repeats the search on the nominal die at each corner and then rectifies at 10 mV and 1 kHz with those codes. The error reads -0.20 to +0.23 % (sign-off run of commit 16f8049), against -1.6 % untrimmed at tt, because c is nulled.

Resistor coefficient at the locked extremes
-------------------------------------------

ngspice drops res_xhigh_po's temperature coefficient, and the locked corners pair res high with cold and res low with hot, where the coefficient adds to the corner. ``make tc-crossings`` writes netlist copies (``thamax/tc.py``) in which every res_xhigh_po body is lengthened by R(T)/R(25 C) at the corner's temperature and sheet resistance, from the kit's resbody card: 1.1234 at slow_cold and 0.8705 at fast_hot. The core's copy is made from signoff's extraction of its GDS, so the drawn core and its zero resistors are in it. tc/thamax.toml then runs splitter_loops, core_loops, offset and startup on those copies, and the tails of the slow CM path are checked against their VDSAT at splitter_loops' settled operating point. The figures below are from one ``make tc-crossings`` on commit 16f8049 (16 min on 8 cores, with a sign-off run beside it).

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold with the coefficient
     - fast_hot with the coefficient
   * - splitter_loops dm / cm margin (deg)
     - 86.3 / 59.5
     - 54.4 / 54.4
   * - core_loops win / cross margin, extracted core (deg)
     - 61.0 / 61.4
     - 51.7 / 54.5
   * - startup settle_us, vcm first / vcm late
     - 21.0 / 48.2
     - 34.5 / 45.5
   * - common offset c, nominal die (mV)
     - -0.282
     - +0.196
   * - c sigma and dc balance, 30 samples
     - 0.52 mV, -0.16 to +0.22 %
     - 0.66 mV, -0.18 to +0.25 %
   * - path_offset sigma, 30 samples (mV)
     - 1.00
     - 1.14
   * - slow CM path tails, VDS against VDSAT (mV)
     - xa1tail 427 / 107, xcortail 152 / 114
     - xa1tail 531 / 152, xcortail 696 / 155
   * - trim range DM / CM (mV), nominal die
     - 4.77 / 4.97
     - 3.51 / **2.88**
   * - trim mean step DM / CM (uV), nominal die
     - 75.7 / 79.0
     - 55.7 / 45.6

Every margin stays above 50 deg and start-up under 100 us. The trim does not hold its window with the coefficient: the CM range at fast_hot is 2.88 mV against 3 mV, and the CM step at slow_cold is 79.0 uV against 80 uV. The step is a unit current times a res_xhigh_po, and the coefficient widens its spread over the two extremes to about 1.75 (2300 x 1.123 against 1700 x 0.870 ohm/sq), while a 3 mV range in 63 codes and an 80 uV step leave room for 1.68 with the pair's compression. No scaling of the DAC holds both, so the miss stands in signoff/pending. A DAC whose output is a resistor ratio of a reference, with its unit current made from a voltage across a res_xhigh_po, would remove the resistor's corner and coefficient from the step. The trim figures come from ``signoff sim tc/thamax.toml trim --corner slow_cold,fast_hot --samples 0`` on the same copies, which ``make tc-crossings`` now runs too. The first run, before the slow path's loads and steering pair were resized, found xcortail out of saturation at slow_cold (see the design failures). The mean error itself was not rerun here, and the datasheet keeps its hand estimate of the coefficient's effect on the input divider.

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
    With the splitter in front of each core copy the first cut's operating point failed for every input difference except zero, even from close nodesets, and the run took 7.7 minutes. The bench then drove the inputs through a 3 kOhm stand-in. It now has the real splitter in front, with its operating point made as described under the loop benches.

Recovery figure that read the tracking lag
    The first recovery definition compared the tracking error against its median over a quarter period. The error also follows the slope of abs(x), so it drifted by more than the 1 % band and recovery read 9.5 us where the dip lasted about 2 us. The level is now the error's median an eighth of a period after each crossing.

Splitter margins with the real core as load
    With the core in place of the 0.3 pF stand-in load, splitter_loops at fast_hot read 50.5 deg in the differential loop and 49.5 deg in the common-mode loop. The Miller capacitors went from 0.8 to 0.97 pF and the CMFB lag capacitor from 8 to 10.4 pF, which gives 56.2 and 54.4 deg there (sign-off run).

Nodesets that held only at tt
    splitter_loops converged directly at tt, but at slow_cold it fell back to a transient operating point and the CM margin search found no crossing. Each nodeset is now a quadratic in vdd (every corner has its own vdd) through the node's voltage at the three corners, measured for the splitter and the bias and estimated for the core, and all three corners converge without fallback.

Splitter CMFB out of range under mismatch at slow_cold
    In the offset bench at slow_cold, some of the 30 mismatch samples gave a splitter share of hundreds of mV, so path_offset read 160 mV there (first cut's sign-off run). The controlled sinks had only about 0.1 uA of range left at slow_cold. They now carry over a third of the branch, and the slow start-up that turned out to be the larger cause is described below.

Follower mirror too small for the offset budget
    The mirror and clamp-steering devices of the first cut were near 2 um2, chosen for headroom, so path_offset read 6.7 mV sigma at tt against 1.5 mV, almost all of it the core's share (first cut's sign-off run). The mirror is now a weak-inversion device of 280 um2 with cascodes.

Off-grid cuts in the first layout
    KLayout's deck flagged 13,536 mcon vertices and 284 met1 vertices off the 5 nm grid, because rows of cuts were centred by halving odd spans. Every centre is now snapped to the grid.

Diffusion too far from a tap
    With taps only at the ends of rows up to 86 um long, Magic's full rules reported LU.2 and LU.3 (diffusion more than 15 um from a tap). Each row now has a tap strip along its foot, joined in li to the end taps.

Tap strip contacts and li at the end taps
    The strip's first licons sat 0.06 um from the end taps' contacts (licon.2), and its li began at the tap column's centre, which left a 0.09 um sliver (li.1). The strip's licons now start one licon pitch inside, and its li spans from the column's outer edge.

URPM too narrow for a narrow resistor
    A resize test with w = 0.69 gave urpm.1a, because URPM drawn 0.2 um around the poly is narrower than 1.27 um. The marker is now at least 1.27 um wide.

Common offset from unequal pair drains
    With the cascoded mirror at 200/0.35 the offset bench read a mean of +0.44 mV a follower and small_signal_error read +5.3 % at tt, because the pair's drains (vdd less the mirror's VSG, and vdd less the output device's VSG) differed by 49 mV at tt and 175 mV at fast_hot, and the pair's gm/gds is near 270. The mirror's VSG was then set equal to the output device's at tt (800/0.5). The two did not track over process and supply, so c still read +0.81 mV at fast_hot and +1.02 mV at the fast crossing with the passives high. The output device is now 270/0.18, whose VSG follows the mirror's, and c reads -0.26 to +0.23 mV at every corner and crossing (see the common offset of the followers).

A longer follower pair did not raise its gm/gds
    At L = 16 the pair's gm/gds was 306 against 277 at L = 8, while gm/ID fell from 23 to 21 and the gate capacitance doubled. The pair stayed at L = 8.

Output cascode in triode at fast_hot
    With 4/1 cascodes the output-side cascode had 0.07 V of VSD at fast_hot, because the first-stage node sat at vdd - 0.33 V there with the L = 0.15 output device. Cascodes of 2/2, denser than the pcas diode, held the mirror at about 0.2 V and left the cascode 0.155 V. The L = 0.18 output device puts the first-stage node at vdd - 0.51 V at fast_hot, so the cascodes are 4/1 again (see the follower margin below). They leave xcasc_out 0.22 V at fast_hot and 0.14 V at the fast crossing with the passives high, where the high resistors put pcas 0.1 V lower.

Mirror area against the follower margin
    Going from 70 to 196 um2 at L = 0.35 cost about 5 deg of margin, and 308 um2 left fast_hot at 50.9 deg, because the mirror pole falls with its area at fixed gm/ID. L = 0.5, tails of 1.5 uA, Rz at the 10 GBW limit and a 40 uA sink brought fast_hot back to 53.9 deg at 400 um2 on the schematic.

Offset share above the Pelgrom estimate on the judged seeds
    A run with the mirror made four times larger showed a share of 0.34 mV a follower from the devices other than the mirror, against 0.28 mV predicted, so the mirror needed 400 um2 rather than about 260.

Tail-node pole of the follower
    The pair's gate capacitance is 1.18 pF a device even in weak inversion, which puts the tail node near 3.5 MHz and turns part of the mirror doublet into a full pole (about 2.6 deg).

Five-transistor CMFB left a systematic common-mode error
    The output common mode read -1.64 mV off vcm at slow_cold and +0.90 mV at fast_hot, about 2.6 % of mean error at 100 mV, because the CMFB pair's drains sat 0.3 V apart and its weak-inversion L = 4 devices shift about 4.5 mV per volt of drain voltage. The CMFB is now a current-mirror OTA with PMOS cascodes and both pair drains on diodes, which leaves 0.003 to 0.022 mV.

Splitter controlled sinks nearly empty at first sizing
    The controlled sinks carried only 0.12 uA, because the nbias-fed L = 4 legs do not scale with W as assumed (the folding sources gave 4.86 uA instead of 5.5 uA). The ratios are now set from measured currents.

Splitter DM margin after the larger Cf
    The differential margin read 43.5 deg at tt once Cf doubled (0.6 pF more output load) with the folding branch at 1.2 uA, which put the folding-node pole near 13 MHz. The branch went back to 2.3 uA, the pair was fingered, Rz went from 12 to 25 kOhm and the drivers to 10 uA.

Offset samples hundreds of mV off at slow_cold
    22 of 30 samples were far off in the first window of the offset bench and fine in the second, and startup read 49.5 us. The cause was a slow start-up rather than the CMFB's range. The folding gates (24 to 60 pF) were pulled down only by a 1.6 uA leg, so the folding sources came on 10 to 12 us after the ramp while the CM loop wound up. The lag capacitor is now split between vss and vdd, so it starts at vdd/2, and a start-up kick pulls the folding gates down only while both folding nodes are low. Every sample now settles, and startup reads 22 to 26 us.

Mismatch draws move with every netlist change
    Three nearly identical splitters read 0.643, 0.748 and 0.682 mV over the same 30 seeds, because every added device takes its own draw and reshuffles the samples. Sizes are judged against the design estimate, with margin below the limit.

optran's supply ramp does not stop
    A loop bench built on ``optran 0 0 0 20n 60u 10u`` read a false state at every corner, with the splitter's outputs near 0.6 V and the bias reference at a few mV, because ngspice keeps the ramp going past its end and the sources finish at an arbitrary fraction of their value. splitter_loops runs optran without a ramp, and the follower benches settle from a transient of their own.

Nodesets from a transient fail at crossover
    core_loops first took the nodesets for each crossover share from a transient ramp of x. Newton failed from them, because a crossover state moves too far within a millivolt of x, and the op fell back into a false state with the splitters 0.3 to 0.4 V off. The bench now sweeps x in dc and takes the nodesets of each share from the exact dc solution at that sweep point.

A dc sweep that fails under HSPICE compatibility
    In the sourced copy with its nodesets, the op converged, but the dc sweep that follows failed at its first point under ngspice's HSPICE compatibility (set by signoff's start-up file), and converged without it. The copy is therefore read after ``unset ngbehavior``. Its operating point agrees with the compatible one within a microvolt at tt.

Splitter DM margin at ss, -20 C, 1.62 V with the passives low
    The corner crossing outside the locked set read a DM margin of 49.8 deg there (res low lowers the zero resistor, cap low the Miller capacitor). The Miller capacitors went from 1.25 to 1.46 pF, which gives 54.7 deg there and more at every other corner, and that corner is now kept in the whole-circuit configuration.

Splitter summing-node pole out of its budget
    With Cf at the full compensation value (1.67 pF for the 800 um2 pair), Rf Cf was 1.54 us and the signal pole at 103 kHz cost -0.47 % of mean error at 10 kHz against a -0.1 % budget line, and mean_error read -2.0 % at slow_cold. Cf is now 0.78 pF. The feedback factor then has its pole below its zero (125 and 220 kHz), and the small lag between them sits a decade below the DM crossover, so the DM margin rose (61 to 73 deg at tt).

Loser released too early by the steering ratio alone
    With the steering device cut from 8 to 4, the loser still released at about 4.9 uA at tt, where the ratios predicted 9.4 uA, and the crossover loss fell only 18 %. The 4/0.15 sense copy carries about twice its share, because its drain sits near 0.5 V while out is near 1.0 V. The steering device is now 2.5/1 and the clamp 7.5/1, with the 1:3 share checked by core_loops at every corner.

Higher GBW cost follower margin
    Raising the tails to 2 uA alone took 2.4 deg off core_alone at fast_hot. Cc was raised with the tails (2.7 pF at 2.5 uA), which keeps GBW and lifts the mirror pole relative to it.

Follower margin lost with the longer output device
    With the output device at 240/0.18 and nothing else changed, core_alone at fast_hot fell from 56.0 to 50.3 deg on the schematic. About 4 deg of that came from the output conductance. The L = 0.15 device's gds of 110 uS at fast_hot (40 uS at L = 0.18) had added to gm2 in p2, and with the second stage's gain between 5 and 8 it held the loop's crossover about 8 % lower. A test resistor of 16.7 kOhm from out to a fixed level gave 3.8 deg back. The tails went from 2 to 1.8 uA, with Rz from 6.3 to 6.5 kOhm so the zero stays at 10 GBW (1.2 deg at fast_hot), and the cascodes from 2/2 to 4/1 (1.2 deg), because their source nodes sit in the mirror's path and the weaker device moves that pole up. core_loops with the extracted core reads 51.9 deg at fast_hot (53.8 deg before). A larger sink gives about 1 deg per 10 % but costs about 10 uW at tt, and a smaller mirror would cost matching, so neither was taken.

Loser held higher by the longer sense copy
    The 4/0.15 sense copy carried about twice its share of the output device's current, because of DIBL (see the loser released too early). At 9/0.18 it carries about 1.4 times its share, so with the 2.5/1 steering device the loser was held at 12 uA at fast_hot instead of 7.6 uA, and the winner's lower current cost about 0.6 deg of margin there. The steering device is now 3.5/1, which holds the loser at 6.3 uA at tt and 8.6 uA at fast_hot.

No model for a wide pfet finger at L = 0.25
    ngspice reported no valid model name for pfet_01v8 at l = 0.25 with 10 um fingers. Wide mirror fingers use l = 0.3 or longer.

The model's stiff stops broke the waveform reader
    The first model run wrote time points closer together than wrdata prints, because the clamps' one-sided conductances force very small steps near each stop. ``thamax/measure.py`` rejected the record as not increasing in time. The model decks now put their vectors on the bench's fixed step with ``linearize`` before writing them, and the transistor decks of the model bench do the same.

core_loops ran out of memory with the model bench beside it
    Each copy of the deck that core_loops sources loads the kit's whole model library again, so the deck held five circuits at once and grew past 6 GB. With the model bench in the run, the four corners of core_loops came to run at the same time, and the kernel killed the slow_cold run (6.2 GB resident) on a 23 GB machine in the first clean-clone run of ``bash .ci/run`` for this revision. The deck now frees the previous copy and its plots (``remcirc`` and ``destroy all``) before it sources the next, and peaked near 2.3 GB in ``signoff sim signoff/thamax.toml core_loops --corner slow_cold`` (resident size sampled every 5 s). Its figures at slow_cold are unchanged to the printed digit.

The rectify window dropped its last period
    ngspice writes the record's first point 0.5 ns after zero (a hundredth of a step), and the window started two periods after that point, so a record that ends at exactly six periods ended 0.5 ns short of the fourth window period, and the window kept three of the four. ``thamax/measure.py`` now takes every period whose end the record misses by less than its median step (and by less than a thousandth of a period). At tt the figures moved by less than 1e-6 % at 100 mV, 10 kHz, and lobe_mismatch_pct at 10 mV, 1 kHz moved from 0.0015084 % to 0.0015079 %, because the circuit is periodic by then.

The rectify window opened inside start-up above 18 kHz
    The window opened two periods after the supply ramp started, which at 100 kHz is 20 us, before the 10 us ramp and the 27 us start-up after it were over. error_pct read -17.7 % at 100 mV, 100 kHz and tt from a six-period run. The window now opens no earlier than 110 us, the 10 us ramp and the start-up row's 100 us bound, and the deck runs four periods past the later of that and two periods. The same point then reads -12.07 %. At 10 kHz and below two periods are longer than 110 us, so those runs are as long as before.

Slow CM path that shorted the fast amplifier's diodes
    The first slow path had its steering pair's drains on the fast amplifier's diode nodes. While the preamplifier's outputs sat near vdd (before its tail current came up, or with it fully steered), both steering devices were in triode and joined cmdref to cmdsen, so the fast amplifier had no differential output, and the outputs stayed at the rail for about 40 us in the offset bench at tt. The steering pair now sinks from the cascode sources (about vdd - 0.25 V), where it stays saturated.

Fast CMFB cascodes starved by the added current
    With the steering pair's current added, the fast amplifier's loads carry more than the 0.45 uA that 1/1 cascodes at the pcas density pass with the loads saturated, and the fully steered amplifier delivered 0.08 uA instead of 0.9 uA into the lag network. The cascodes are 2/1, and the sink mirror is 1/10, at the controlled sinks' density for the larger current.

Relaxation oscillation from the slow path's authority
    With the steering pair's tail at a half or two thirds of the fast pair's, the lagging slow path pushed the fast loop from rail to rail every 25 to 40 us at fast_hot and slow_passives_low, in the offset bench and in the settling transient of splitter_loops. The small-signal CM margins were 58 to 62 deg at the same time. The steering tail is now a sixth of the fast pair's, and the dominant capacitor is 5 pF. With 1.3 pF the settling transient of splitter_loops still oscillated at slow_passives_low, and with 2.6 pF it settled in the offset bench but not in splitter_loops.

A two-stage preamplifier with two slow poles
    A second resistively loaded stage raised the slow path's dc gain near 28, with a steering tail a ninth of the fast pair's. The slow path is a loop of its own around the closed fast loop, with a third pole at the preamplifier's filtered input, and with two poles near 15 kHz it settled into a limit cycle of about 17 mV at 40 kHz. A dominant pole low enough for that gain would have taken over 100 us to unwind after start-up. The preamplifier is one stage.

A soft start from an RC on the slow path's tails
    An 8 MOhm and 5 pF filter on the slow path's tail gates was meant to hold it off during start-up. The tails run near weak inversion, so their current followed the last few mV of the filter's exponential, and the slow path was still turning on at 100 us, moving the common mode by several mV. The filter was removed.

Dc windows inside the slow path's settling
    The slow path settles within about 60 us of the start of the supply ramp (offset bench run to 300 us at slow_passives_low), and the offset bench's first window opened at 50 us. Its windows now open at 90 and 140 us, and the model's dc deck moved the same way.

Sense divider at 284 kOhm with 3000 um2
    Sized for the balance sigma at the old resistance, the sense resistors' capacitance to the substrate put the CM loop into a limit cycle in the settling transient of splitter_loops at slow_passives_low. At 100 kOhm every corner settles, with CM margins of 56 to 61 deg.

Hold switch too narrow
    At 20/0.5 in two fingers the held first-stage node sat 7.4 mV below vdd at slow_cold (5.96 mV at tt), under the tail and the clamp, which is more than the few mV that the hold was meant to take. The switch is now 40/0.5 in eight fingers, 3.7 mV at slow_cold, and its off leakage stays near 1 pA at fast_hot.

Slow CM path's tail out of saturation with the coefficient
    The CM trim pair's 48 nA adds a fifth to the preamplifier's load current, so the loads dropped about 0.84 V at tt and 1.08 V at slow_cold once ``make tc-crossings`` lengthened them by 12 %. The steering pair's gates then sat at 0.56 V and its tail xcortail at 35 mV of VDS against a VDSAT of 114 mV, and across 30 samples the dc balance spread to -1.9 to +2.3 % and c to a sigma of 0.82 mV. A wider steering pair alone (40/1) reached only 99 mV. The loads are now 5.2 MOhm, which gives back the drop of the design before the trim, and the steering pair is 40/4, which holds 152 mV at slow_cold with the coefficient. The preamplifier's gain fell from about 17 to 16, and c's sigma on the same draw went from 0.59 to 0.57 mV, because the larger steering pair matches better.

A hold swap inside one search transient
    Swapping the holds dips out by about 0.1 V for about 1 us, which kicks the splitter's common mode by about 1.3 mV, and the slow CM correction then needed about 25 us to recover, so the plateau after the swap failed the bench's settling check. The search makes one swap, from hold_a to hold_b, followed by a 40 us plateau.

Search readings before the slow path settled at 85 C
    At 85 C the slow CM correction was still 4 uV short at 100 us, where the offset bench's windows end. The search's first plateau runs to 130 us.

Corner crossings
----------------

The locked corners pair slow with cold and low supply, and fast with hot and high supply. The shortest benches were also run outside CI, at the crossings that the ranges allow, with ``make crossings`` on the netlists of this revision. ss at -20 C and 1.62 V is the locked slow_cold corner. The whole-circuit figures below are with the extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 85 C, 1.62 V, passives low
     - ff, 85 C, 1.98 V, passives high
     - ss, -20 C, 1.62 V, passives low
   * - splitter_loops dm / cm margin (deg)
     - 60.1 / 56.9
     - 83.3 / 63.0
     - 58.9 / 56.0 (a locked corner)
   * - core_alone margin (deg)
     - 53.9
     - 62.3
     - 53.5
   * - startup settle_us
     - 42.1
     - 64.1
     - 49.6 (a locked corner)
   * - rectify error_pct at 100 mV / 300 mV
     - -0.64 / -0.44 %
     - -0.23 / -0.08 %
     - -1.26 / -0.71 % (a locked corner)
   * - rectify power_uw at 100 mV (a row at tt only)
     - 194
     - 246
     - 192 (a locked corner)
   * - offset common_offset_mv, nominal die
     - +0.100
     - +0.195
     - -0.272 (a locked corner)
   * - rectify error_pct at 10 mV, 1 kHz (a row at tt only)
     - +1.1 %
     - +3.1 %
     - -4.8 %

``make crossings`` exits with an error because ``signoff sim --corner`` holds every row at the corners it is given, and supply_power, which the specification sets at tt alone, misses at ff with 1.98 V and the passives high (246 uW against 240 uW, at the highest supply and temperature). The first pass, on the previous sizes, found the splitter's DM margin at 49.8 deg at ss, -20 C, 1.62 V with the passives low. It was mended (see the design failures), and that corner is kept in ``signoff/thamax.toml`` as slow_passives_low, so every row is held there in CI. With the L = 0.15 output device the 10 mV figures at the fast crossings read +8.5 and +16.6 %, from a common offset of +0.56 and +1.02 mV there. With the L = 0.18 device every crossing is within the stretch row's 5 %, which the specification sets at tt only. The figures are from one ``make crossings`` on commit b9c8100, the locked corner's from the sign-off run in the README, the 10 mV figure at slow_passives_low from ``signoff sim signoff/thamax.toml rectify --corner slow_passives_low --at amp=0.01 --at freq=1000``, and the common offsets at the crossings from ``signoff sim crossings/thamax.toml offset --corner fast_hot_low,fast_passives_high --samples 0``, all on the same netlists.
Trim units switched at their sources
    The first DAC turned each bit on and off by an NMOS switch under its units' sources. Each change of code kicked the shared gate line of 25 pF, and the 62 nA diode then took tens of microseconds to settle it, so the trim_dac bench read steps of -4 mV at tt. The units now conduct at every code and their drains are steered, which leaves the gate line still.

Trim switches starved by the body effect
    The steering switches sit near 1 V. With their wells on vdd, bits 4 and 5 passed about 60 nA each at tt, and their steps read half their weight. Each group of switches now has its own well on its source (the sum node or vcm). At ss and -20 C a 1 um switch with its 1 V of VSG still passed under 100 nA, and bit 5's drain fell to 15 mV. Each switch is now 1 um wide a unit.

Slow start of the trim's unit line
    From the supply ramp the reference alone took about 100 us to charge the unit line, so a trimmed die would have started outside the start-up row. A sense device of low density on the line turns off a kick pfet once the line is within 40 to 75 mV of its level. The line is now up in about 8 us and settled by about 30 us at tt (trim_dac bench). The sense leg's load is a pfet of W = 0.55 and L = 20, because at W = 0.42 the ss model card has a negative pclm, which ngspice accepts only under ng_nomodcheck (as signoff runs it) and the model bench's own runs would refuse.


Numerical convergence
---------------------

The rectify bench was run once at tt and A = 100 mV with half its time step (period / 4000) and half its reltol (5e-6), by editing a copy of the sign-off run's deck and running ``thamax/measure.py`` on it. error_pct moved from -0.20606 % (the sign-off run in the README) to -0.20580 %, a change of 0.0003 %, well inside the 0.05 % that the numerics budget allows. lobe_mismatch_pct moved from 0.04802 % to 0.04803 %.

With the envelope, the DAC for b and the power-down switches, every whole-circuit run grew by about a third in devices and run time, which took CI past its 25 min. The rectify and trimmed rectify decks now take a maximum step of period / 1000 instead of period / 2000. At tt and slow_cold, 100 mV, error_pct moved by 0.0016 and 0.0017 % (-0.74475 to -0.74635 %, -1.03998 to -1.0417 %), lobe_mismatch_pct by 0.00003 %, and env_error_pct by 0.001 %, against the 0.05 % that the numerics budget allows, and the runs took 30 % less time (development runs of ``signoff sim`` on commit b1379ee, both steps side by side). The offset bench's plateaus take a maximum step of 1 us instead of 100 ns, which moved common_offset_mv by 0.05 uV and took 20 % off each run. The trim DAC bench now steps its codes every 1 us instead of 2 us, which moved the least steps by under 0.2 uV. At 0.5 us the CM DAC, with 2 pF of trim-pair gates on its outputs, had not settled after the sign swap (its least step read 20 uV low), so 1 us stays. Even so, the DAC fault's rerun of thirty samples, two at a time, set the fault stage at 409 s, so the fault now aims at the nominal die's monotonicity at the four corners (trim_monotonic_dm_corners), which every die with that slip fails too. With these changes the clean-clone CI took 21 min 31 s (commit e4c5678), against 27 min 2 s before them (commit 6a162ad).

``make sweep`` read each transistor record with the rectify columns alone, so the env column that the sweep asks for was dropped and every point failed. Its reader now takes env when the record has it.

Envelope filter
---------------

thamax_envelope takes out = vcm + |x| through a first-order passive section and a unity-gain buffer to the env pin. A passive section has a dc gain of exactly one, so the mean of env is the mean of out plus the buffer's own offset b, which has its own trim pair. The cell is ``spice/thamax_envelope.sp``. It holds the buffer as a subcircuit of its own, so the loop bench can break the buffer's feedback.

Filter
~~~~~~

The resistor is 100 strips of res_xhigh_po, each 0.35 um wide and 217 um long (1.6 MOhm, 7.4 kOhm/um at this width, where the kit's current-crowding term applies). R2 is 99 strips, and R1 on the out side is one strip shortened to 207.5 um (1.53 MOhm, R/104), so that the 1 kHz mode sits in its window with the resistor coefficient (see below). The netlist carries R2 as one device of the strips' summed length. The kit's model gives it the same body (it scales with length), one mismatch draw over the whole area, and heads worth 0.01 % of the body, and a string of 99 instances doubled the run time of every whole-circuit bench. The capacitor is 20 MIM plates of 50 um x 50 um, ten on the met3 level and ten stacked over them on the met4 level (the kit's second MIM, cap_mim_m3_2), about 106 pF in all. Nominal cut-offs are 9.8 Hz and 970 Hz.

A T-switch of three PMOS is placed across R2, with its gates driven from env_fast through a local inverter. In the 10 Hz mode the two series devices are off and the third holds their middle node on env, so the device on the filter node sees only b across it. Every well of the switch is tied to env for the same reason, and each junction is given its area. The leakage of the device on the tap side lands on the R1/R2 tap, where 1 pA moves env by 1.6 uV, not 160 uV.

Buffer
~~~~~~

The buffer has the core follower's form: an NMOS pair on a tail from nbias, a PMOS mirror with wide-swing cascodes on pcas, a PMOS common-source output device, a sink from nbias, and a Miller capacitor with a zero resistor.

.. list-table::
   :header-rows: 1

   * - device
     - size
     - reason
   * - input pair
     - 40/8 um, 4 fingers
     - 320 um2 for matching, weak inversion for gm
   * - mirror load
     - 560/0.5 um, 56 fingers
     - 280 um2 for its offset share; short and in deep weak inversion so the pair keeps its VDS at vcm + 0.3 V and 1.62 V
   * - cascodes
     - 2/1 um on pcas
     - hold both load devices at the same VSD
   * - tail
     - two 12/20 um stacks of 1 um fingers
     - about 0.65 uA at tt; 20 um is the kit's longest bin
   * - trim tail
     - two 2/20 um stacks of the same fingers
     - 2/12 of the input tail by construction (see below)
   * - trim pair
     - 6.67/8 um
     - the input pair's density and length
   * - output device
     - 20/0.18 um, 2 fingers
     - short, so its VSG follows the mirror's and the pair's two drains sit within a few tens of mV
   * - sink
     - 1.5/1 um
     - about 1.9 uA from nbias
   * - Miller capacitor, zero resistor
     - 6 pF, 50 kOhm
     - GBW near 180 kHz, zero near 2/gm of the output device

The cell takes 2.57 uA at tt. In power-down the tails and the sink are opened by series NMOS on pd_n and the first-stage node is pulled to vdd, so nothing conducts while nbias is still up. env and out are pulled to vss by NMOS 0.55/20 um.

Results
~~~~~~~

From env_alone, env_loop (at every corner) and env_noise (at tt) in the clean-clone CI run of commit e4c5678, on the schematic.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
     - slow_passives_low
   * - cut-off, 10 Hz mode
     - 9.80 Hz
     - 7.61 Hz
     - 13.00 Hz
     - 12.99 Hz
   * - cut-off, 1 kHz mode
     - 967 Hz
     - 729 Hz
     - 1299 Hz
     - 1211 Hz
   * - b at code 0, out = 1.1 V
     - -0.11 mV
     - -0.30 mV
     - +0.19 mV
     - -0.30 mV
   * - env shift from leakage, 10 Hz mode
     - -0.02 uV
     - -0.05 uV
     - 0.27 uV
     - -0.04 uV
   * - trim gain d(env)/d(envp - envn)
     - 0.160
     - 0.155
     - 0.164
     - 0.155
   * - loop margin at env = 1.3 V
     - 67.1 deg
     - 71.6 deg
     - 63.0 deg
     - 59.1 deg
   * - unity-gain frequency at 1.3 V
     - 163 kHz
     - 174 kHz
     - 151 kHz
     - 206 kHz
   * - supply current
     - 2.52 uA
     - 2.36 uA
     - 2.66 uA
     - 2.32 uA
   * - current in power-down, bias lines up
     - 21 pA
     - 14 pA
     - 3124 pA
     - 14 pA

The trim bench of the same run reads the env trim's range at env as 4.46, 4.79, 4.03, 3.58 mV and its mean step as 70.8, 76.1, 64.0, 56.9 uV at the four corners.

The noise of env from 1 Hz to 1 kHz in the 10 Hz mode is 9.4 uV rms at tt: 7.1 uV from the buffer and the resistor heads, and 6.2 uV from the resistor bodies.

ngspice drops res_xhigh_po's temperature coefficient, and every cut-off goes as 1/R. With the kit's body coefficient at each corner's sheet resistance, R is 12.9 % higher at slow_cold (-20 C, res high) and 12.5 % lower at fast_hot (85 C, res low) than simulated, so the 10 Hz mode's cut-off spans 6.74 Hz (slow_cold) to 14.86 Hz (fast_hot) and the 1 kHz mode's 646 Hz to 1485 Hz. The 10 Hz mode keeps its window of 6.5 to 15 Hz. The 1 kHz mode's spread, 2.30, fills its window's 2.31, and at slow_cold it reads 4 Hz under 650 Hz, which signoff/pending lists. R1 at a full strip (1.6 MOhm) gave 620 Hz there.

The leakage estimate from the junctions was about 70 uV at 85 C. The simulated shift is under 1 uV, because BSIM4 gives the bootstrapped junctions almost no bias and the tap-side leakage sees only R1. The figure shows that no junction or channel of the switch sits across the 160 MOhm, not that silicon will read 1 uV.

Design failures
~~~~~~~~~~~~~~~

- The 1.25 uA/um density of nbias does not scale as W/L to long devices. A 6.67/12 um tail carried 1.5 uA, not 0.6 uA, and a 1/12 um trim tail beside it gave a trim gain of 0.107 instead of 0.15. Both tails are now stacks of identical 1 um fingers, so their ratio is set by the finger count.
- A trim pair at 0.13 of the input pair's gm cannot meet both trim rules. The range needs at least 0.133 at slow_passives_low, where the DAC's step is 358 uV, and the step allows at most 0.163 at slow_cold, where it is 491 uV. The first cut used 2/13 (0.143 to 0.151 as simulated), which gave 3.23 mV of range at slow_passives_low. b's own spread asks for 5.5 sigma plus its systematic part, 5.5 x 0.57 + 0.30 = 3.4 mV, so the trim tail is now 2/12 of the input tail (0.155 to 0.164), and the range is about 3.5 mV there while the step stays under 77 uV.
- With the mirror at 140/2 um the pair's drains sat 0.17 V apart and the pair's DIBL gave b = -0.8 mV. At 1.3 V and 1.62 V the input device was out of saturation and env sat 9 mV low. The mirror is now short and wide with cascodes, and the output device is at L = 0.18, where its VSG matches the mirror's.
- A fresh operating point at the slow corners put 1e200 V on the zero resistor, and a dc sweep's first point in signoff's compatibility mode fell into a state with env below vss. The deck takes nodesets from its first operating point, and the trim sweeps start from code 0.
- The pull-downs at W = 0.42 um stopped the slow corners' power-down analysis. At that width the ss model card has a negative pclm, which ngspice refuses once the device conducts. They are now 0.55 um wide, as the trim DAC's load is.
- The kit's res_xhigh_po body is a voltage-dependent expression that ngspice treats as noiseless, and only its heads make noise. env_noise adds the body's thermal noise from a linear twin of the filter, with R and C from the kit's own equations at the corner. The deck gives no figure unless the twin's cut-off is within 3 % of env's.
- With R1 at R/100 (1.6 MOhm) the 1 kHz mode read 699 to 1244 Hz as simulated, and 620 to 1422 Hz with the resistor coefficient applied by hand, 30 Hz under its window at slow_cold. R1 at 1.53 MOhm moves both ends up by 4.3 % and leaves 646 to 1485 Hz, which the window's ratio cannot hold with any R1 (see above).
- Doubling the mirror to 1120/0.5 um brought b's sigma to 0.42 mV (29 of 30 seeds) and kept the loop margin at 54 deg, but it moved the systematic part of b to -0.42 mV at the slow corners, beyond env_tracking's 0.3 mV untrimmed. Doubling the output device with it moved the spread to -0.22 to +0.32 mV, and 1.5 times the output device left a false operating point at fast_hot. The mirror stays at 560/0.5 um, and the trim's range is sized from b's spread instead (development runs of env_alone and env_loop at the four corners).
- With R2 as 99 instances of 217 um, every whole-circuit run took about twice as long (182 s against 85 s for the rectify run at 1 kHz, tt), which would have pushed CI past its budget. R2 is one device in the netlist now, and the figures did not move (env_error_pct -0.8624 against -0.8623 % at tt).

Offset across mismatch
~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/thamax.toml env_alone --corner tt --samples 30 --seed 1`` on the 2/12 trim pair gives b a sigma of 0.570 mV over all 30 seeds (mean -0.29 mV, -1.17 to +0.97 mV), near the 0.55 mV that the plan assumed. The mirror's 280 um2 is the largest share. With the first cut's 100-instance string, one seed of 30 (sample 10014) found no first operating point, because a false state of the poly string stopped it. With R2 as one device every seed runs. A second draw (``--seed 2``, all 30 seeds ran) reads a sigma of 0.636 mV (mean -0.02 mV, -1.38 to +1.38 mV). For it, 5.5 sigma plus the systematic 0.30 mV asks 3.8 mV of range, above the 3.58 mV that the trim gives at slow_passives_low, so the range's margin over b's spread is listed as open in signoff/pending.

Power-down
----------

pd is a CMOS pin, high for power-down. thamax_trim buffers it into pdh (active high) and pdn (active low) with two inverters, and every block's switches hang on those two lines. In power-down every bias line goes to the rail that turns its users off, both holds are asserted, and each high-impedance node that would otherwise drift is held. The chip's reference is expected to stop with pd, and the testbench turns its 5 uA source off with it.

The aim is a state that draws only leakage however long pd lasts, and from which the circuit wakes near its working levels. The CM loop's lag capacitor keeps its charge through pd for that reason, and the slow CM path wakes with no correction wound in.

Switches
~~~~~~~~

Each switch is off in normal operation with its gate at a rail, and its junction areas are given. The switches on the splitter's folding and first-stage nodes are long and narrow, so their leakage and capacitance are far below the input pair's.

.. list-table::
   :header-rows: 1

   * - block
     - node held
     - level in pd
     - device
     - reason
   * - thamax_trim
     - holda_n, holdb_n
     - vss
     - NOR of hold_a or hold_b with pdh (2/0.15 PMOS in series, 0.42/0.15 NMOS)
     - both followers' first-stage nodes go to vdd, so the output devices are off
   * - thamax_trim
     - pdn, pdh
     - vss, vdd
     - inverters, 2/0.15 PMOS and 1/0.15 NMOS
     - about 0.3 pF of gates across the macro
   * - thamax_trim_dac
     - sense
     - vss
     - NMOS 0.42/1
     - with pbias at vdd the sense node floats, and a sense that drifts up turns the kick on into the unit diode
   * - thamax_bias
     - ibias, nbias, ncas
     - vss
     - NMOS 1/0.5 each
     - ibias is railed too, because the reference feeding it may float rather than stop
   * - thamax_bias
     - pbias, pcas, vclamp
     - vdd
     - PMOS 1/0.5 each
     - every PMOS source and cascode off
   * - thamax_splitter_ota
     - pgate
     - vdd
     - PMOS 1/0.5
     - folding sources and the sink reference off
   * - thamax_splitter_ota
     - kick
     - vss
     - NMOS 0.42/1
     - kick's own pull-down runs from nbias, which is at vss
   * - thamax_splitter_ota
     - foldp, foldn
     - vdd
     - PMOS 0.55/1
     - left floating they leak low within milliseconds at 85 C, and the kick detector then draws tens of uA
   * - thamax_splitter_ota
     - firstp, firstn
     - vss
     - NMOS 0.42/1
     - the output stages stay off
   * - thamax_splitter_ota
     - lagl, lagh (the lag capacitor's lower plates)
     - floating
     - NMOS 2/0.15 to vss, PMOS 4/0.15 to vdd
     - cmzero keeps its level through pd (see the failures below for why the plates are switched)
   * - thamax_splitter_ota
     - a1dsen to a1dref (across xcaux)
     - shorted
     - PMOS 1/0.5
     - the slow path wakes with no differential stored; in operation both nodes sit near 0.9 V, 0.9 V below the gate

The envelope cell turns its buffer off and pulls out and env weakly to vss, and the core's shared sink is off with nbias.

Current in power-down
~~~~~~~~~~~~~~~~~~~~~

The powerdown testbench starts in pd from the state that a long pd would leave without the switches, set by .ic: the folding nodes at 0, kick at vdd, the first-stage nodes at 0.9 V, ibias, nbias and ncas at 0.3 V, and pbias, pcas, vclamp and pgate at vdd - 0.4 V. The lag capacitor starts at 0.8 V, its working level within 50 mV at every corner. The supply current is averaged from 15 to 20 us, pd falls at 20 us, and the run ends at 160 us with x = +50 mV (200 us in the runs below, which gave the same figures to 0.1 us).

The figures of the powerdown testbench on commit ebb352d, with the envelope cell as its own work area held it at the time (development run of ``signoff sim signoff/thamax.toml powerdown`` at the four corners), are:

.. list-table::
   :header-rows: 1

   * - corner
     - pd current
     - wake-up
     - out - vcm at the end
   * - tt
     - 4.66 nA
     - 44.2 us
     - 49.91 mV
   * - slow_cold
     - 6.58 nA
     - 41.6 us
     - 49.81 mV
   * - fast_hot
     - 280 nA
     - 41.5 us
     - 50.05 mV
   * - slow_passives_low
     - 6.49 nA
     - 42.4 us
     - 49.59 mV

The drift of out over the last 20 us reads zero at every corner. The split by block below comes from a copy of the same deck with a 0 V source in each block's supply, with pd held for 60 us. At fast_hot that copy settles at 199 nA in total, against the 268 nA that the unmodified deck reads from the same node voltages (262 nA after 200 us of pd). We have not found which floating node makes the difference, so the table gives each block's share as the copy reads it.

.. list-table::
   :header-rows: 1

   * - block
     - tt, 15 to 20 us
     - tt, 50 to 60 us
     - fast_hot, 15 to 20 us
   * - thamax_bias
     - 0.01 nA
     - 0.01 nA
     - 0.03 nA
   * - thamax_splitter
     - 2.99 nA
     - 0.95 nA
     - 5.4 nA
   * - thamax_core
     - 0.78 nA
     - 0.54 nA
     - 63.6 nA
   * - thamax_trim
     - 0.84 nA
     - 0.84 nA
     - 128.5 nA
   * - thamax_envelope
     - 0.01 nA
     - 0.01 nA
     - 1.4 nA

At fast_hot two leakages dominate. The trim cell's L = 0.15 logic (the code inverters of three DACs, the pd buffer and the hold gates) leaks about 128 nA with its inputs at the rails. The core's two 270 um output devices leak into out, which the envelope holds at vss. At tt the splitter's share is still decaying from the drifted start. A 50 ms copy of the deck on commit 1a62cde, before the envelope cell, reads about 1 nA in total at its end.

Over 50 ms of pd at fast_hot the lag capacitor's voltage moved by 3 mV, and at tt by 0.2 mV.

Waking up
~~~~~~~~~

At tt, leaving pd runs as follows (development copy of the testbench, commit 1a62cde):

1. pdh and pdn switch within nanoseconds, and the bias lines are back within about 0.5 us.
2. The tails pull the folding nodes down from vdd. With both low, the kick detector fires and drags pgate from vdd to its working level, and by 21 us the folding nodes are back near 1.5 V and kick is off.
3. The splitter's outputs swing to the top and then near vss while the CM loop recovers, and cmfb overshoots to about 1.2 V by 30 us. The slow path's nodes come down from vdd to their 0.9 V level within about 10 us.
4. out follows the higher splitter output, overshoots to about 1.76 V near 30 us, and then settles within 2 mV of its final value at 44 us.

The level at which the lag capacitor starts matters less than expected. From a cmzero of 0.3 to 1.2 V at tt, and 0.4 to 1.2 V at the other corners, the wake-up reads 35 to 69 us, the worst at slow_cold from 1.2 V.

Cost in normal operation
~~~~~~~~~~~~~~~~~~~~~~~~

Development runs of ``signoff sim`` on commit aa230b9 (before) and on the commits named:

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - after
   * - supply_power, tt (rectify)
     - 220.19 uW
     - 220.71 uW (third DAC, commit 1a62cde); 225.32 uW with the envelope cell (commit ebb352d)
   * - mean_error, tt (rectify)
     - -0.74495 %
     - -0.74495 % (1a62cde); -0.74475 % with the envelope cell
   * - common_offset, tt, nominal (offset)
     - -0.08405 mV
     - -0.08405 mV (1a62cde); -0.08455 mV with the envelope cell
   * - splitter_dm_phase, slow_passives_low
     - 58.04 deg
     - 58.03 deg (1a62cde)
   * - splitter_cm_phase, slow_passives_low
     - 56.37 deg
     - 56.41 deg (1a62cde)
   * - startup, tt
     - 45.71 us
     - 45.71 us (1a62cde)
   * - least DAC step, tt, 30 seeds (trim_dac)
     - 303 and 320 uV for the DM and CM DACs (sign-off run of 16f8049)
     - 314, 323 and 298 uV for the DM, CM and envelope DACs (bc9a451), on a fresh draw because devices were added

Design failures
~~~~~~~~~~~~~~~

The first cut isolated the lag node with an NMOS (1/0.5) in series with xrcz, gated by pdn. cmzero sits near 0.8 V, so with its body on vss that switch had almost no overdrive at ss, 1.62 V and -20 C. splitter_cm_phase at slow_passives_low fell from 56.4 to 28.3 deg, and the CM crossover moved from 441 kHz to 1.02 MHz, because the lag capacitor had all but dropped out of the loop. A transmission gate at that level is no better at the slow corner. The switches now sit on the capacitor's lower plates, where each has the full supply on its gate and is under 1 kOhm against xrcz's 80 kOhm. In pd both plates float, so the capacitor keeps its charge. The margin came back to 56.4 deg.

With the envelope cell in the top level, the testbench first failed at slow_cold and slow_passives_low. The envelope's pull-downs (W = 0.42, L = 20) hit the negative pclm of the ss card, and its buffer tail drawn as seven 1 um fingers at L = 20 stopped the transient at its first timepoint in pd at ss and -20 C (with the tail drawn in one finger it ran). The envelope cell has since changed both, and the testbench runs at every corner.

Starting the testbench with uic, to avoid the operating point of the envelope's resistor string, left the pd current unsettled at 20 us (34 nA at slow_cold against 6.6 nA from an operating point). The testbench keeps its operating point from the .ic state. At the slow corners ngspice reaches that point only through its transient fallback after gmin and source stepping fail, and the pd current there (6.6 nA at slow_cold) is close to the 5.8 nA of the run without the envelope cell.

Model: envelope, fast mode and power-down
-----------------------------------------

The Verilog-A model (``model/thamax.va``) gains the envelope output env, the trim_env code, the env_fast pin and pd, in the pin order of the transistor top level. This note gives the equations, how their constants are fitted, and what is still open.

Equations
~~~~~~~~~

Every CMOS pin is read as a smooth level between 0 and 1 about vdd/2, as the trim and hold pins already were. With ``fast`` the level of env_fast and ``off`` the level of pd:

.. code-block:: text

   fc      = env_cutoff + fast (env_cutoff_fast - env_cutoff)
   d f/dt  = 2 pi fc (V(out) - V(vcm) - f)
   env     = V(vcm) + f + env_offset + step_env code_env        (through r_out, into the load)

f is one internal node, the filter capacitor's voltage referred to vcm. The real filter is R into C with most of R shorted in the fast mode, so a mode change moves the section's rate and f carries over, as the capacitor's charge does. code_env is decoded from trim_env6..trim_env0 as trim_dm and trim_cm are (bit 6 is the sign, a positive code raises env).

pd asserts both holds, so both followers turn off and the sink takes the follower's node down to vss, where a stiff stop now holds it. out and env leave their drivers and are pulled to vss through r_off (1 MOhm), and the supply current is scaled by 1 - off. The filter keeps following out, so a long pd drains f towards vss - vcm through R. When pd falls, out comes back at the followers' own slew and env follows f with the mode's time constant. The stop on the follower's node does not act in normal operation (the tt card's error_pct at 100 mV, 10 kHz reads -0.7676 % with it and -0.7676 % without).

Fit
~~~

``benches/model_env.sp`` simulates thamax_envelope alone, with the real bias cell fed 5 uA, out on an ideal source at vcm + 0.1 V, envp and envn on vcm, pd low and pd_n high. It runs an operating point and an ac from out to env in the 10 Hz mode, then raises env_fast and does the same again. ``thamax/fit.py`` takes each cut-off as the -3 dB point against the gain at 10 mHz, and env_offset as env - out at the fast mode's operating point. The 10 Hz mode's env - out, which adds the filter node's leakage times R, is printed beside it as env_offset_slow_mV. It is not a constant of the model, because the agreement row is held in the fast mode. An offset beyond 20 mV in either mode fails the fit, since the block is then not at its operating point. The deck includes the bias and the envelope through the lines that ``transistor_deck`` replaces with the sign-off netlist (BIAS_INCLUDE and ENVELOPE_INCLUDE), so the cell comes from signoff once it is listed in [library] cells.

step_env is the trim search's env_step, as step_dm and step_cm are its dm_step and cm_step. A search without it stops the bench with a message naming env_step.

The cut-offs and step_env are ranked in model_constants, and env_offset is printed without a rank, as the other offsets are.

Agreement
~~~~~~~~~

model_env_agreement is the model's env_error_pct less the transistors', at A = 100 mV, 10 kHz, env_fast high, both read by ``measure.rectify`` (env's settled mean over the last three periods, in % of 2A/pi). The transistor run holds its filter at vcm + 2A/pi until start-up is over. The model's env starts at vcm, so its run lasts twelve fast-mode time constants (``ENV_SETTLING``) longer than the transistor run. At 1 kHz that is 19 extra periods at 10 kHz, and a model run takes about a second. When a rectify record gives no env figures, the bench prints every other figure and then exits non-zero, naming the record.
