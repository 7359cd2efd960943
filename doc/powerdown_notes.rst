Power-down
==========

pd is a CMOS pin, high for power-down. thamax_trim buffers it into pdh (active high) and pdn (active low) with two inverters, and every block's switches hang on those two lines. In power-down every bias line goes to the rail that turns its users off, both holds are asserted, and each high-impedance node that would otherwise drift is held. The chip's reference is expected to stop with pd, and the testbench turns its 5 uA source off with it.

The aim is a state that draws only leakage however long pd lasts, and from which the circuit wakes near its working levels. The CM loop's lag capacitor keeps its charge through pd for that reason, and the slow CM path wakes with no correction wound in.

Switches
--------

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
---------------------

The powerdown testbench starts in pd from the state that a long pd would leave without the switches, set by .ic: the folding nodes at 0, kick at vdd, the first-stage nodes at 0.9 V, ibias, nbias and ncas at 0.3 V, and pbias, pcas, vclamp and pgate at vdd - 0.4 V. The lag capacitor starts at 0.8 V, its working level within 50 mV at every corner. The supply current is averaged from 15 to 20 us, pd falls at 20 us, and the run ends at 200 us with x = +50 mV.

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
---------

At tt, leaving pd runs as follows (development copy of the testbench, commit 1a62cde):

1. pdh and pdn switch within nanoseconds, and the bias lines are back within about 0.5 us.
2. The tails pull the folding nodes down from vdd. With both low, the kick detector fires and drags pgate from vdd to its working level, and by 21 us the folding nodes are back near 1.5 V and kick is off.
3. The splitter's outputs swing to the top and then near vss while the CM loop recovers, and cmfb overshoots to about 1.2 V by 30 us. The slow path's nodes come down from vdd to their 0.9 V level within about 10 us.
4. out follows the higher splitter output, overshoots to about 1.76 V near 30 us, and then settles within 2 mV of its final value at 44 us.

The level at which the lag capacitor starts matters less than expected. From a cmzero of 0.3 to 1.2 V at tt, and 0.4 to 1.2 V at the other corners, the wake-up reads 35 to 69 us, the worst at slow_cold from 1.2 V.

Cost in normal operation
------------------------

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
---------------

The first cut isolated the lag node with an NMOS (1/0.5) in series with xrcz, gated by pdn. cmzero sits near 0.8 V, so with its body on vss that switch had almost no overdrive at ss, 1.62 V and -20 C. splitter_cm_phase at slow_passives_low fell from 56.4 to 28.3 deg, and the CM crossover moved from 441 kHz to 1.02 MHz, because the lag capacitor had all but dropped out of the loop. A transmission gate at that level is no better at the slow corner. The switches now sit on the capacitor's lower plates, where each has the full supply on its gate and is under 1 kOhm against xrcz's 80 kOhm. In pd both plates float, so the capacitor keeps its charge. The margin came back to 56.4 deg.

With the envelope cell in the top level, the testbench first failed at slow_cold and slow_passives_low. The envelope's pull-downs (W = 0.42, L = 20) hit the negative pclm of the ss card, and its buffer tail drawn as seven 1 um fingers at L = 20 stopped the transient at its first timepoint in pd at ss and -20 C (with the tail drawn in one finger it ran). The envelope cell has since changed both, and the testbench runs at every corner.

Starting the testbench with uic, to avoid the operating point of the envelope's resistor string, left the pd current unsettled at 20 us (34 nA at slow_cold against 6.6 nA from an operating point). The testbench keeps its operating point from the .ic state. At the slow corners ngspice reaches that point only through its transient fallback after gmin and source stepping fail, and the pd current there (6.6 nA at slow_cold) is close to the 5.8 nA of the run without the envelope cell.
