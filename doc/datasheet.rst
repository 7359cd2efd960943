thamax datasheet
================

thamax is the EMG envelope channel of a wearable biopotential chip in SKY130 (sky130A): a full-wave precision rectifier without diodes and the envelope filter after it. It takes a single-ended input x around a 1.0 V common mode and drives vcm + \|x\| into 10 pF on out, and vcm plus the linear envelope (\|x\| low-passed at 10 Hz) into 10 pF on env. Inputs from 10 to 300 mV peak and up to 10 kHz are rectified through a 10 kOhm source, from a supply of 1.62 to 1.98 V and over -20 to 85 C. env_fast moves the envelope's cut-off to 1 kHz for test and fast tracking, and pd powers the macro down. The offsets of each die are nulled at test by three on-chip trim DACs, whose codes the chip's register file holds.

A fully differential splitter turns the input into an antiphase pair, outp = vcm + x and outn = vcm - x. A winner-takes-all core of two NMOS-input Miller followers passes the higher of the two to one output, so the output is vcm + \|x\|. The loser's first stage is held by a clamp close to turn-on, so that it takes over quickly at each zero crossing.

Block diagram
-------------

::

   vs = vcm + x --10 kOhm-- in --Rin--+-----------------+  outp = vcm + x  +-- follower a --+
                                      | thamax_splitter |----------------->|                +-- PMOS CS --+
   vcm --------------------Rref-------+ FD two-stage    |  outn = vcm - x  |                |             +-- out = vcm + \|x\|, 10 pF
                                      | OTA, CT-CMFB,   |----------------->+-- follower b --+-- PMOS CS --+
                                      | Rf || Cf        |                     thamax_core      shared NMOS sink
                                      +-----------------+
                                      | trim pairs      |                     hold_a, hold_b
                                      +--------+--------+
   out --R1 1.6 MOhm--+--R2 158 MOhm--+-- 100 pF MIM --> buffer, trim pair on envp, envn --> env, 10 pF   thamax_envelope
                      +---- switch, closed by env_fast ---+
   thamax_trim: three DACs, sign + 6 bits <-- trim_dm[6:0], trim_cm[6:0], trim_env[6:0]; hold gates; pd buffer
   ibias 5 uA --> thamax_bias --> nbias, ncas, pbias, pcas, vclamp to every block; pd rails every line

.. list-table:: Blocks
   :header-rows: 1

   * - Cell
     - Contents
   * - thamax_bias
     - reference diode for the 5 uA input, wide-swing cascode bias lines, and the clamp reference line
   * - thamax_splitter_ota
     - fully differential two-stage OTA: NMOS-input folded cascode, NMOS common-source outputs, Miller capacitors with zero resistors, continuous-time CMFB sensed through res_xhigh_po with a slow CM correction, and the DM and CM trim pairs
   * - thamax_trim
     - three DACs of a sign and a 6-bit magnitude that set the trim pairs' gate differences, the hold gates (each asserted by its pin or by pd) and the pd buffer
   * - thamax_envelope
     - R1 (1.6 MOhm) and R2 (158 MOhm) of res_xhigh_po at 0.35 um, 106 pF of MIM on two levels, a T-switch across R2 whose middle node follows env, a two-stage NMOS-input buffer (2.5 uA) with its trim pair, and the power-down pulls on out and env
   * - thamax_splitter_res
     - Rin (450 kOhm), Rref (460 kOhm), two Rf (920 kOhm) and two Cf (0.78 pF)
   * - thamax_core
     - the two followers (NMOS pair, PMOS mirror with cascodes, PMOS output device, Cc with its zero resistor, current-steering clamp, hold switch) and the shared NMOS sink, drawn as one cell of 125.3 x 109.2 um

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Kind
     - Level
     - Note
   * - vdd
     - supply
     - 1.62 to 1.98 V
     -
   * - vss
     - ground
     - 0 V
     -
   * - in
     - input
     - vcm + x, x from 10 to 300 mV peak, up to 10 kHz
     - from a 10 kOhm source; the pin's input resistance is near 680 kOhm at tt
   * - vcm
     - input
     - 1.0 V
     - reference arm, CMFB reference and the trim resistors' reference; sources about 1.5 uA of dc current into the three trim DACs (0.49 uA each, as measured for the first two)
   * - ibias
     - input
     - 5 uA into the pin
     - sunk by the bias diode
   * - out
     - output
     - vcm to vcm + 0.3 V
     - into 10 pF, the rectifier's output
   * - env
     - output
     - vcm + mean of \|x\|
     - into 10 pF, the envelope
   * - trim_dm[6:0]
     - CMOS input
     - 0 or vdd
     - DM trim code, bit 6 the sign (high is negative), 0 untrimmed; a positive code raises outp and lowers outn
   * - trim_cm[6:0]
     - CMOS input
     - 0 or vdd
     - CM trim code of the same form; a positive code raises both
   * - trim_env[6:0]
     - CMOS input
     - 0 or vdd
     - envelope buffer's trim code of the same form; a positive code raises env
   * - hold_a, hold_b
     - CMOS input
     - 0 or vdd
     - test modes, high holds that follower's output device off; low in operation
   * - env_fast
     - CMOS input
     - 0 or vdd
     - high moves the envelope's cut-off from 10 Hz to 1 kHz
   * - pd
     - CMOS input
     - 0 or vdd
     - high powers every block down; the 5 uA reference is expected to stop with it

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - supply
     - 1.62 to 1.98 V
   * - temperature
     - -20 to 85 C
   * - common mode (vcm)
     - 1.0 V
   * - bias current (ibias)
     - 5 uA
   * - input amplitude
     - 10 to 300 mV peak, from a 10 kOhm source
   * - input frequency
     - up to 10 kHz
   * - load
     - 10 pF

Electrical characteristics
--------------------------

Every figure below is simulated in ngspice on the kit's device models, at the four corners of the sign-off configuration.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.62 V
     - -20 C
     - high
   * - fast_hot
     - ff
     - 1.98 V
     - 85 C
     - low
   * - slow_passives_low
     - ss
     - 1.62 V
     - -20 C
     - low

"extracted core" means that the bias and the splitter are simulated as schematics with estimated wire loads and the core as extracted by Magic from its GDS (capacitance only). "schematic" marks the splitter's own rows, because the splitter is not drawn. "model" marks the rows of the Verilog-A model's bench. The path offset is the sigma over 30 fixed mismatch seeds of the extracted core, where every drawn finger takes its own draw. The specification names the schematic, whose run is a different draw of the same spread, and this figure does not bound it. supply_power is the mean supply power with the 5 uA bias included, and is asked at tt only.

.. include:: characteristics.rst

Figures of the same run that no row reads:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - slow_passives_low
   * - supply power at 100 mV (uW)
     - 225.2
     - 202.6
     - 248.5
     - 198.7
   * - supply power at 300 mV (uW)
     - 227.2
     - 204.3
     - 250.9
     - 200.4
   * - recovery after a zero crossing, 100 mV (us)
     - 2.56
     - 2.80
     - 2.60
     - 2.67
   * - recovery after a zero crossing, 300 mV (us)
     - 1.56
     - 1.69
     - 1.49
     - 1.47
   * - start-up with vcm present from the start (us)
     - 33.6
     - 32.2
     - 32.5
     - 35.4
   * - splitter DM loop crossover (MHz) and dc loop gain (dB)
     - 1.45, 94.9
     - 1.77, 99.6
     - 1.12, 86.0
     - 1.37, 88.7
   * - splitter CM loop crossover (kHz)
     - 530
     - 542
     - 438
     - 443
   * - follower a's loop crossover, winning alone (MHz)
     - 1.14
     - 1.06
     - 1.16
     - 1.23
   * - envelope buffer's supply current (uA)
     - 2.52
     - 2.36
     - 2.66
     - 2.32

Note that the supply power exceeds 240 uW at fast_hot (1.98 V, 85 C). The specification sets the power limit at typical only. The trim pairs and DACs draw from vdd at every code, and the envelope's buffer takes the current in the last line of the table. The startup row reads the later of two cases, vcm present from the start and vcm arriving after the supply, so it equals startup_vcm_late. The normal start-up is the shorter figure in the table above. The recovery time runs from each crossing of outp and outn until out tracks their maximum within 1 % of A.

Offset trim
-----------

Each die is trimmed at test. The tester holds x at 0, reads out - vcm with hold_b high (oa) and with hold_a high (ob), and steps each trim to codes +63 and -63 to measure its step on that die. The codes that null the common offset c = (oa + ob)/2 and the difference d = (ob - oa)/2 are then

   cm_code = round(-c / cm_step), dm_code = round(d / dm_step)

clipped to +/-63, and a second reading checks the residual. The trim bench of the sign-off configuration is this program. The codes are static CMOS levels from the chip's register file.

.. list-table::
   :header-rows: 1

   * - Figure, at out
     - tt
     - slow_cold
     - fast_hot
     - slow_passives_low
     - Limit
   * - DM range (mV)
     - 4.22
     - 4.27
     - 4.04
     - 3.18
     - at least 3
   * - CM range (mV)
     - 3.95
     - 4.44
     - 3.37
     - 3.22
     - at least 3
   * - DM mean step (uV)
     - 66.9
     - 67.8
     - 64.1
     - 50.5
     - at most 80
   * - CM mean step (uV)
     - 62.7
     - 70.6
     - 53.5
     - 51.2
     - at most 80
   * - error at 10 mV, 1 kHz after the search, nominal die (%)
     - +0.23
     - +0.07
     - +0.19
     - -0.20
     - within 5

The range is the lesser of the two half spans from code 0, and the mean step is the span from -63 to +63 over 126 codes. A code moves out by that step times the DAC's gate difference over its mean, and the pair's compression makes the steps near code 0 a few percent larger than the mean. The three DACs are monotonic over all 127 codes in every one of 30 mismatch samples at tt, on thamax_trim alone, with a least step of 314 uV (DM), 324 uV (CM) and 298 uV (env) of gate difference against a mean near 440 uV, and on the nominal die at every corner. Over the same 30 samples the search leaves c within -0.041 to +0.047 mV and d within -0.027 to +0.044 mV (limit 0.1 mV). Code 0 leaves both trim pairs' gates on vcm, so an untrimmed die is the circuit of the rows above.

The DAC's output is a unit current from the bias times a res_xhigh_po resistor, so the step follows the resistor's corner (it spreads by 1.35 over the corners, as the table shows) and, in silicon, its temperature coefficient, which ngspice drops. A trim made at 27 C then moves out by k x step x (R(T)/R(27 C) - 1) for a code k, which is +11.7 % of the correction at -20 C and -13.4 % at 85 C with the nominal sheet (tc1 = -2470 ppm/K, tc2 = 2.7e-6 from the kit's resbody card). A full-range correction of 3 mV therefore drifts by about +0.35 and -0.40 mV at the ends of the temperature range, and a typical one of 0.6 mV (one sigma of c) by about 0.08 mV. The trim bench prints this on the nominal die at tt, whose correction is two CM codes: +0.015 mV of c at -20 C and -0.017 mV at 85 C with the coefficient applied, against +0.003 and +0.041 mV as simulated. A trim made from a resistor ratio of vcm would not drift this way, and was not chosen.

Envelope filter, fast mode and power-down
-----------------------------------------

env carries vcm plus out low-passed by a first-order passive section (R1 = 1.53 MOhm and R2 = 158 MOhm of res_xhigh_po into 106 pF of MIM) and copied by a unity-gain buffer. The section's dc gain is exactly one, so env's mean is out's mean plus the buffer's offset b, which the trim search nulls with trim_env. env_fast high closes a switch across R2 for the 1 kHz mode, used at test and for fast tracking. The figures below are of the nominal die, as simulated (ngspice drops the resistors' temperature coefficient), from the sign-off run named in the table of electrical characteristics.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - slow_passives_low
     - Limit
   * - cut-off, 10 Hz mode (Hz)
     - 9.80
     - 7.61
     - 13.00
     - 12.99
     - 6.5 to 15
   * - cut-off, 1 kHz mode (Hz)
     - 967
     - 729
     - 1299
     - 1211
     - 650 to 1500
   * - env's mean error, 100 mV, 10 kHz, fast mode (%)
     - -0.87
     - -1.36
     - -0.16
     - -1.49
     - within 2
   * - mean(env) - mean(out), untrimmed (mV)
     - -0.080
     - -0.204
     - +0.205
     - -0.141
     - within 0.3
   * - b left after the trim search (mV)
     - -0.022
     - +0.040
     - -0.035
     - +0.003
     - within 0.1
   * - env trim's range at env (mV)
     - 4.46
     - 4.79
     - 4.03
     - 3.58
     - at least 3.4
   * - env trim's mean step at env (uV)
     - 70.8
     - 76.1
     - 64.0
     - 56.9
     - at most 80
   * - buffer loop margin into 10 pF (deg)
     - 67.1
     - 71.6
     - 63.0
     - 59.1
     - at least 50
   * - wake-up of out after pd (us)
     - 44.3
     - 41.5
     - 41.5
     - 42.4
     - at most 100

The noise of env from 1 Hz to 1 kHz in the 10 Hz mode is 9.4 uV rms at tt (limit 30 uV), and kT/C of the filter capacitor is most of it. The kit's res_xhigh_po body is noiseless in ngspice, so the env_noise bench adds the bodies' thermal noise from a linear copy of the filter.

The cut-offs go as 1/R, and res_xhigh_po's temperature coefficient moves R by +12.9 % at slow_cold (-20 C, resistors high) and -12.5 % at fast_hot (85 C, resistors low) against the simulated figures above, with the kit's body coefficient at each corner's sheet resistance. The 10 Hz mode then spans 6.74 to 14.86 Hz and the 1 kHz mode 646 to 1485 Hz. The 1 kHz mode's lower end falls 4 Hz under its 650 Hz, which is listed as open.

Leakage into the filter node moves env by 0.16 mV per pA in the 10 Hz mode. The switch across R2 is a T-switch whose middle node and wells follow env, so the simulated shift at 85 C is under 1 uV. That figure shows only that no junction sits across the 160 MOhm.

In power-down every bias line is railed, both holds are asserted, the splitter's floating nodes are held and out and env are pulled weakly to vss. The supply current from the state that a long pd leaves, with the 5 uA reference stopped, is 4.7 nA at tt (limit 1 uA) and 271 nA at fast_hot. The CM loop's lag capacitor keeps its charge through pd, so out settles within the wake-up above after pd falls. env then follows its own time constant from a drained filter. From the model (``make envelope-records``), env reaches 1 % of its final value 0.76 ms after pd falls in the fast mode and 74.6 ms in the 10 Hz mode at tt, and 1.00 ms and 96.1 ms at slow_cold, whose resistors are high.

env's ripple at A = 100 mV and its wake-up after pd, from the model:

.. include:: envelope_records.rst

.. image:: envelope_records.png

Typical performance
-------------------

out against vcm + \|x\| at tt, for 100 mV and 300 mV at 10 kHz, from the rectify runs of the run named in the table of electrical characteristics (drawn by ``thamax/plot.py`` through ``make datasheet``). The dip after each zero crossing is the crossover loss, while the new winner's first stage travels from its clamp to turn-on.

.. image:: rectify_100_300.png

Error of the mean output against amplitude, at 1 kHz and 10 kHz, on the model at every corner, with transistor points at 10, 100 and 300 mV.

``make sweep`` ran on commit e4c5678's circuits and model constants (the model at ten amplitudes, both frequencies and every corner, and 24 transistor runs, each with env in the fast mode). At 100 and 300 mV out's model lies within 0.1 % of 2A/pi of the transistors at every corner and both frequencies, and at 10 mV within 0.5 %. env's model lies within 0.27 % at 100 mV and within 1.1 % at 10 mV. The error at small amplitude is mostly the crossover loss at 10 kHz, and at 1 kHz the nominal die's common offset (within 0.3 mV at every corner). The full table is in ``sweep.csv``.

.. image:: sweep.png

Path offset of the 30 mismatch samples at tt and slow_cold, with the extracted core, from the offset runs of the same sign-off run (``thamax/plot.py`` through ``make datasheet``).

.. image:: offset_spread.png

A synthetic EMG record through the model at tt, untrimmed.

``make emg`` ran once, with the model constants of commit 6a162ad. The input is noise band-limited to 20 to 450 Hz (fixed seed 7) in four raised-cosine bursts of 0.25 s, peaking at 300, 30, 100 and 10 mV, fed through 10 kOhm. env in the 10 Hz mode is compared with \|x\| through an ideal first-order 10 Hz low pass. Untrimmed, env sits 0.20 to 0.24 mV under the ideal envelope in every burst, which is out's common offset at tt (-0.09 mV) plus the buffer's offset b (-0.11 mV): 0.4 % of the envelope in the 300 mV burst and 10.8 % in the 10 mV burst. The trim search takes both to within 0.1 mV on each die. The record was run on the model only.

.. image:: emg.png

The core as drawn by ``layout/thamax_core.py`` and rendered by ``layout/render.py`` (``make layout-png``). Both followers' input pairs form one common-centroid array with dummies, and the mirrors another. The two Cc capacitors lie under the clamps and the zero resistors.

.. image:: thamax_core_layout.png

Spread across mismatch
----------------------

Each die carries its own common offset c and path difference d. The mean output follows c, and the lobes follow d, until the trim search nulls both at test. The table below gives the rectify bench over 30 mismatch samples at tt and at slow_cold, with the core extracted, untrimmed (all codes 0) and after the trim search on each sample at its own corner, from one ``make yield JOBS=8`` on commit 16f8049 (240 runs, 41 min on 8 cores). Every sample's run completed. The full tables are in ``rectify_spread.rst`` and ``rectify_spread_trimmed.rst``.

.. list-table::
   :header-rows: 1

   * - Figure (%)
     - tt untrimmed: mean, sigma, least, greatest
     - tt trimmed
     - slow_cold untrimmed
     - slow_cold trimmed
   * - error_pct at 100 mV, 10 kHz (limit 2)
     - -0.74, 0.85, -2.76, +0.52
     - -0.54, 0.41, -1.19, +0.11
     - -1.03, 0.80, -2.85, +0.21
     - -0.54, 0.40, -1.20, +0.16
   * - lobe_mismatch_pct at 100 mV, 10 kHz (limit 1)
     - +0.35, 1.62, -2.08, +3.63
     - -0.08, 0.13, -0.39, +0.13
     - +0.25, 1.51, -2.14, +3.26
     - -0.12, 0.16, -0.46, +0.24
   * - split_mismatch_pct at 100 mV, 10 kHz (limit 0.5)
     - -0.08, 0.11, -0.27, +0.13
     - -0.08, 0.11, -0.28, +0.13
     - -0.14, 0.11, -0.33, +0.07
     - -0.14, 0.11, -0.33, +0.07
   * - error_pct at 10 mV, 1 kHz (stretch limit 5)
     - -1.6, 8.9, -19.5, +13.5
     - +0.23, 0.65, -1.14, +1.50
     - -4.5, 8.3, -20.4, +10.2
     - +0.28, 0.75, -1.48, +1.87

Untrimmed, the mean error at 100 mV lies beyond 2 % on 2 of the 30 samples at tt and 4 at slow_cold, the lobes differ by more than 1 % on 20 and 18, and the error at 10 mV lies beyond 5 % on 19 and 18. After the search every die holds all three. The mean error keeps a sigma near 0.4 % after the trim, which is the splitter's gain and the crossover loss rather than an offset, and the splitter's balance does not move with the trim. These samples are a fresh draw against the spread of the untrimmed design before the trim was added (sigma of 0.82 % at 100 mV and 7.1 % at 10 mV on commit b9c8100), because every new device moves the draws of the others.

.. image:: rectify_spread_trimmed.png

Behavioural model
-----------------

``model/thamax.va`` is a Verilog-A model with the pins of thamax, written without events so that OpenVAF compiles it correctly. Its constants are committed for each corner in ``model/corners.sp``, one ``.model`` card a corner (thamax_tt, thamax_slow_cold, thamax_fast_hot and thamax_slow_passives_low). To use it in ngspice::

   openvaf model/thamax.va -o thamax.osdi

   .include model/corners.sp
   nrect vdd vss in vcm ibias out env trim_dm6 trim_dm5 trim_dm4 trim_dm3 trim_dm2 trim_dm1 trim_dm0
   + trim_cm6 trim_cm5 trim_cm4 trim_cm3 trim_cm2 trim_cm1 trim_cm0
   + trim_env6 trim_env5 trim_env4 trim_env3 trim_env2 trim_env1 trim_env0 hold_a hold_b env_fast pd thamax_tt
   .control
   pre_osdi thamax.osdi
   ...

The model follows the circuit's equations. The in pin loads the source with the input resistance r_in. The splitter is vcm + vcm_error +/- gain x behind one pole. Each path adds its own offset. Each follower's first-stage node is a clamped integrator, moving at slew tanh(Vid rate / slew) against out between its clamp and its output device's turn-on (travel), and out follows the larger path whose node has turned on, at most at the measured slew rate. Each trim and hold pin is a smooth threshold against vdd/2, each code shifts the paths' offsets by the fitted steps (step_dm, step_cm), and a held path is removed. env is a first-order low pass of out at the fitted cut-off of the mode that env_fast selects, plus the buffer's offset and trim_env's steps. pd removes the supply current, asserts both holds and pulls out and env to vss. The supply pin draws the measured supply current. The design notes describe the equations and the fit in full.

.. list-table:: Model against transistors, mean output and env (fast mode) at A = 100 mV, 10 kHz
   :header-rows: 1

   * - Corner
     - agreement_pct (%)
     - env_agreement_pct (%)
     - Largest constant gap (%)
   * - tt
     - -0.022
     - -0.066
     - 0.00024
   * - slow_cold
     - -0.026
     - -0.185
     - 0.00036
   * - fast_hot
     - -0.010
     - -0.045
     - 0.00047
   * - slow_passives_low
     - -0.011
     - -0.262
     - 0.00047

The figures come from the model and model_fit benches of the run named in the table of electrical characteristics, with the constants committed in ``model/corners.sp``. The limit on agreement_pct and env_agreement_pct is 0.5 % of 2A/pi. A 5 % long Rf on the outn side, planted as a fault, moved the transistors' mean by about 3.3 % and failed the agreement at every corner (-3.28 to -3.29 % in the sign-off run of commit 16f8049).

The model does not include the supply's effect on the output, noise, the output's limits near the rails, or the input range of the splitter beyond 300 mV. It holds one supply current, taken at dc.

Changes from the usual form of this circuit
-------------------------------------------

The usual winner-takes-all absolute-value circuit is drawn with an ideal antiphase source and ideal followers. thamax differs in the following ways, each for a reason found in the design.

On-chip splitter
   The antiphase pair comes from a fully differential two-stage OTA on chip, with res_xhigh_po feedback (Rin 450 kOhm, Rf 920 kOhm) instead of an ideal source. Its gain absorbs the 10 kOhm source, because Rin plus the source matches Rref. The OTA swings 0.7 to 1.3 V at the lowest supply, and its CMFB sets the output common mode at vcm, the level that the followers' NMOS pairs need. NMOS inputs are kept in the followers, because PMOS inputs would pass the lower of the two inputs.

Clamp on the loser's first stage
   Without a clamp, the loser's first-stage node rails, and after a zero crossing it must travel the whole way back before its output device conducts. A hand calculation put that travel at about 2.8 us at 100 mV and 10 kHz, which costs about 1.5 % of the mean. The core holds the loser close to turn-on with a current-steering clamp. An NMOS sinks the node with a current equal to a fixed reference less a scaled copy of the output device's current, so it acts only when the output device is nearly off and draws nothing from the winner. A PMOS clamp from the node cannot work here, because the node sits near 0.9 V and the clamp's gate would have to be below vss.

Levels of the followers
   At 1.62 V and -20 C, the winning pair's gates reach 1.3 V at full scale, and the pair's drains must stay above about 0.7 V. The output device is therefore drawn short (L = 0.18, about 0.90 V of VSG there), and the mirror runs in deep weak inversion at L = 0.5 with wide-swing cascodes, which hold both mirror devices at the same VSD. The pair turns any difference between the output device's VSG and the mirror's into an offset that both paths share, so the output device is not drawn at the kit's shortest length. At L = 0.15 its roll-off and DIBL left +0.8 mV of common offset at fast_hot, and at L = 0.18 it stays within 0.26 mV at every corner.

Common-mode feedback
   The CMFB's controlled sinks carry more than a third of the folding branch's current, so that every mismatch sample keeps the splitter's common mode within range. In the first cut they carried far less (0.1 to 0.4 uA), and at slow_cold some samples lost the common mode by hundreds of mV. The fast CMFB is a current-mirror OTA with its lag capacitor split between vss and vdd, and a start-up kick brings the splitter out of the latched state in which vcm arrives after the supply. The output common mode adds to the mean one to one, and the fast amplifier's small devices alone left it 2.2 mV sigma across mismatch. A slow path of a large, resistively loaded preamplifier and a small steering pair corrects the fast amplifier at dc, which takes the common offset's sigma to 0.45 mV at tt (30 seeds, with the followers' share), and the sense resistors are 3000 um2 each for the outputs' balance.

What is not modelled
--------------------

ngspice drops the temperature coefficient of res_xhigh_po, which is about -2500 ppm/K in silicon. Every resistor of thamax is res_xhigh_po, so at 85 C each is about 14.5 % lower than simulated, and at -20 C about 12 % higher. The splitter's gain depends on the ratio of Rf to Rin and so does not move, but the 10 kOhm source is outside the chip. Its share of the input divider (about 2.2 %) then grows at 85 C and shrinks at -20 C, which moves the mean output by about -0.3 % at 85 C and +0.26 % at -20 C. By hand, on top of the res corners and the sign-off run of commit b9c8100, this puts the mean error near -0.8 % at fast_hot and at slow_cold and -1.0 % at slow_passives_low, all within the 2 % limit. The zero resistors of the followers and of the splitter, the CMFB's lag resistor, the slow CM path's load resistors (its dc gain), the bias's drain resistor and the trim DACs' resistors move by the same shares. The corners pair res high with cold and res low with hot, which is where the coefficient adds to the res corner. ``make tc-crossings`` simulates those two cases on netlist copies whose resistors carry the coefficient (12.3 % longer at slow_cold, 13.0 % shorter at fast_hot), the drawn core included. On commit 16f8049 every loop margin stays at or above 51.7 deg, start-up within 48.2 us, the nominal common offset within 0.29 mV and the slow CM path's tails in saturation (design notes). Its first run found the slow path's steering tail out of saturation at slow_cold, which was mended before that run. The trim bench on the same copies reads the CM trim's range at fast_hot as 2.88 mV, under its 3 mV, and its step at slow_cold as 79.0 uV, just inside 80 uV (DM: 3.51 mV and 75.7 uV). An I R step spreads by about 1.75 over the two extremes once the coefficient is added, more than the 1.68 that a 3 mV range and an 80 uV step allow together, so no scaling of the DAC holds both. A DAC whose output is a resistor ratio would not spread this way. This miss is listed in signoff/pending. The mean error was not simulated with the coefficient.
