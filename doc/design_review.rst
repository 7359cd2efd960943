Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below was worked as a concrete case by hand, and the plan was changed where it failed. A second review added the two rows on start-up with vcm late and on the model's refit. The revision after the first cut had a review of its own, whose findings form the second table, and the third table holds the review of the spread across mismatch. The right-hand column names the bench, row or run that watches each fix today. Every part named there is built.

.. list-table::
   :header-rows: 1
   :widths: 28 10 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Crossover recovery is set by gm, not by slew. At tt, 100 mV and 10 kHz with 2 uA tails, the loser's first stage leaves the rail only after the inputs cross, and the crossover alone costs -1.4 to -1.6 % of mean output.
     - serious
     - Each follower clamps its first-stage node about 0.1 V past its output device's cut-off, with the clamp gate taken from a replica of the output device. The error budget line becomes f dV / (2 GBW A), about 0.3 %.
     - rectify bench at every corner (rows mean_error and lobe_balance, with recovery_us printed), and the stretch row small_signal_error at 10 mV and 1 kHz.
   * - The follower mirror could not meet its offset share, a pole at 4 GBW and the headroom rule at once with 150 um2 input pairs.
     - serious
     - Offset budget split again (splitter 0.22 mV, follower pair 0.27 mV, mirror 0.65 mV at gm/ID near 9), Rin near 450 kOhm, and an operating-point table at slow_cold before sizing.
     - path_offset at tt and slow_cold, the follower win rows at every corner, and the operating-point table in the design notes.
   * - CMFB sense-resistor mismatch was left out of the offset budget. Sense resistors drawn like Rin give a 0.96 % ratio sigma, which reads as 0.48 mV of path offset.
     - moderate
     - Sense resistors of at least 270 um2 each. The offset bench measures at x = +20 and -20 mV so that gain terms drop out, and prints the core's and the splitter's shares.
     - offset bench at tt and slow_cold (path_offset_mv, core_offset_mv, splitter_offset_mv).
   * - The start-up figure could not see a latched CMFB. With the sense polarity swapped, out parks at a wrong level and settles to it in about 15 us.
     - serious
     - settle_us is measured against vcm + 50 mV and a splitter common mode within 10 mV of vcm, and a run that never gets there prints its length.
     - startup at every corner, and the planted fault ``tests/faults/cmfb_polarity.patch``, which must fail startup.
   * - The crossover margin cannot be read at fba alone. At equal inputs the return ratio at fba with loop b closed stays below 0 dB, so no crossing exists and a failed meas would keep an old value.
     - serious
     - One probe drives fba and fbb together, at sink shares 3:1, 1:1 and 1:3. A failed margin search prints nothing. A series resistor with each Cc keeps the zero at or above 10 GBW at half current.
     - core_loops cross rows at every corner.
   * - The railed loser's Cc loads the winner through the clamp, so the winner drives about 13 pF and its margin falls to about 50 deg.
     - moderate
     - gm_out is sized for p2 = 2.2 GBW against the real load, with the sink near 30 uA.
     - follower win rows at every corner, and supply_power.
   * - At ngspice's default reltol of 1e-3 a time point is accepted within about 1 mV on out, which is 1.7 % of 2A/pi at 100 mV.
     - moderate
     - reltol of 1e-5 or less in the rectify and model benches, and once outside CI, halving step and reltol must move error_pct by less than 0.05 %.
     - rectify deck options, and the convergence run at tt recorded in the design notes (0.0003 % change).
   * - A fixed recovery time in the model holds only at the amplitude where it was fitted (12 % off at 10 mV).
     - moderate
     - The model's loser node is a clamped integrator with tanh(Vid / 2 n UT), so its loss scales with f / A.
     - model_agreement at every corner, and the model's amplitude sweep against transistor points at 10, 100 and 300 mV (``make sweep``, in model_records.rst). At 10 mV the model reads 0.24 to 1.19 % of 2A/pi low.
   * - Start-up with vcm and in rising after vdd. With vcm at 0 while vdd comes up, the splitter's input pair is off and its drivers hold outp and outn low. When vcm then rises, the summing nodes reach only about 0.67 V, so only the CMFB can release the drivers. The old bench held vcm at 1 V during the ramp and never entered that state.
     - serious
     - The start-up bench runs twice, once with vcm and in present during the supply ramp and once with both rising from 0 after it, and prints the worse settle_us. The CMFB must overcome the whole folding current with the input pair off.
     - startup at every corner (vcm_first_us, vcm_late_us and the worse of them, settle_us), and the project's own row startup_vcm_late. In the splitter the CMFB drives small controlled sinks that rail far above their nominal current when the pair is off, which pulls the first stage down.
   * - A model bench that refits the model to the netlist at every run never checks the shipped model. A later sizing change that moves the common offset by 0.5 mV would leave agreement_pct near zero while the shipped constants are 0.8 % wrong.
     - serious
     - The fitted constants of each corner are committed with the model, the model bench simulates those committed constants without refitting, and the fit is a separate generator command.
     - model_agreement reads ``model/corners.sp``, written only by ``make model-fit``. The bench prints each fitted constant beside the committed one, and the project's row model_constants fails on a gap above 1 %.

Second round
------------

The first cut showed the follower out of headroom at slow_cold full scale and a path-offset sigma of 6.7 mV. The levels, the offset budget, the CMFB range, the loop benches and the planted faults were redone, and the revision had a review of its own. Its findings and what covers each today are below.

.. list-table::
   :header-rows: 1
   :widths: 28 10 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At ss, -20 C and 1.62 V with x = 300 mV, pfet VSG near 1.1 V puts the pair's drains at 0.54 V against a common source of 0.53 V, so out stops at 1.24 V (function_corners read -11.3 %).
     - serious
     - Output device at a short L (0.15 at first, 0.18 today for the common offset), the mirror in weak inversion at L = 0.5 with a large W, and wide-swing cascodes on pcas that hold the mirror's two VDS equal.
     - function_corners at every corner, and the full-scale node levels in the design notes.
   * - A short output device against a longer mirror gives a common offset, because the mirror's output device sees the first-stage node on its drain (+1.6 % at tt and +6.4 % at fast_hot in a trial at 100 mV).
     - serious
     - Cascodes on both mirror branches, and an output device long enough (L = 0.18) that its VSG follows the mirror's over the corners, so both pair drains stay within about 60 mV.
     - mean_error at every corner, small_signal_error at tt, and common_offset_mv of the offset bench at every corner and crossing (design notes).
   * - The splitter's first-cut sizes cannot meet its offset share (Pelgrom alone gives 0.245 mV for a 375 um2 pair against 0.22 mV).
     - serious
     - Input pair of 800 um2 a side, folding sources of about 4000 um2, sinks and sense resistors sized for their shares, Cf for the larger input capacitance.
     - path_offset at tt and slow_cold, with the splitter's share printed by the offset bench.
   * - The CMFB could not hold the common mode under mismatch at slow_cold, so path_offset read 160 mV there.
     - serious
     - Controlled sinks carry over a third of the NMOS branch, the CMFB is a current-mirror OTA with both pair drains on diodes, and a start-up kick releases the folding sources. The slow start-up turned out to be the larger cause.
     - path_offset at slow_cold (every sample's common mode is printed as splitter_cm_mv), splitter_cm_phase and startup at every corner.
   * - A model-moving fault planted in the core's netlist never reaches the benches once the core is simulated extracted.
     - serious
     - The fault that must move a model figure goes into the splitter's Rf, which stays schematic.
     - the planted fault ``tests/faults/rf_long.patch`` with fails = spec:model_agreement, caught at every corner (-3.28 to -3.29 % in the sign-off runs of commits b9c8100 and 16f8049). The transistors moved by about 3.3 %, not the 1.5 % estimated.
   * - A fixed input cannot hold a crossover share, because 3:1 to 1:3 spans well under 1 mV of x.
     - moderate
     - core_loops sweeps x through the splitter on its crossover copy, takes each share from the sweep, and runs the ac at that sweep point from the nodesets of its exact dc solution. No margin is printed unless out tracks the larger splitter output within 2 mV and each splitter's common mode is within 10 mV of vcm.
     - the four follower rows at every corner, with the real splitter in front.
   * - The crossover line of the mean-error budget used a slow_cold travel and a typical GBW.
     - moderate
     - Budgeted at fast_hot, with the loser's own node capacitance included.
     - mean_error at every corner on the extracted core.
   * - A mirror at L = 0.25 in weak inversion sits 64 mV below the short output device.
     - moderate
     - The mirror is at L = 0.5 and the cascodes hold the load pair's VDS equal.
     - mean_error at every corner.

Third round: the spread across mismatch
---------------------------------------

With the specification met on the nominal die, the circuit was run across mismatch on cases that no row read: the common offset c of the offset bench's 30 samples, and rectify runs on 12 seeds at tt. A reader who had no part in the third revision of the plan worked its cases by hand. The four findings below are the ones on the untrimmed spread. The repairs under them came from reading the measurement and benches.

.. list-table::
   :header-rows: 1
   :widths: 28 10 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The mean follows the common offset c, which no row read. On 30 samples at tt c had a sigma of 2.2 mV (worst 5.3 mV), almost all of it the splitter's output common mode, and the mean error at 100 mV spread from -5.5 to +1.2 % on 12 seeds.
     - serious
     - The offset bench prints c and the dc balance of every sample. The CMFB gained a slow correction path that divides the fast amplifier's offset by about six, and c got the project's rows: a sigma of at most 0.7 mV and a systematic c within 0.3 mV at every corner.
     - common_offset_sigma and balance_spread at tt and slow_cold over 30 samples, common_offset at every corner, and ``make yield`` (rectify across 30 samples at tt and slow_cold, in the datasheet).
   * - The CMFB rule of 10 mV a sample was a range rule, read as an accuracy rule. A common mode 4.8 mV off passed it and is 7.5 % of the mean at 100 mV.
     - serious
     - The 10 mV rule stays only as the loop benches' state check. The accuracy rule is the c budget.
     - common_offset_sigma and common_offset, and the design notes' common-mode section, which gives what the old spread cost the mean.
   * - A rule that every sample's c lies within 0.85 mV fails by statistics even with every share met. A sigma of 0.39 mV gives a median worst of 30 near 0.89 mV.
     - serious
     - The untrimmed rule is a sigma (0.7 mV) plus a systematic bound (0.3 mV). Rules on every sample are kept for the balance, whose limit is four sigma away, and for the trimmed residuals.
     - common_offset_sigma, common_offset and balance_spread.
   * - The CMFB cannot buy its share with area inside the CM loop. An 800 um2 pair alone is 0.168 mV, and its 3 pF behind the sense divider puts a pole near 300 kHz. Scaling the sense capacitors instead loads the DM loop.
     - serious
     - The fast amplifier keeps its small devices, and a slow path of a large resistively loaded preamplifier and a small steering pair corrects it at dc. The sense resistors are 3000 um2 at 100 kOhm.
     - splitter_cm_phase and splitter_dm_phase at every corner (56 deg or more), startup and startup_vcm_late, the CMFB-polarity fault, and the crossings in the design notes.
   * - The rectify window dropped its last whole period. With 6 periods and 2 of settling, the record ended half a nanosecond short and the floor kept 3 of the 4.
     - moderate
     - The window counts a period whose end the record misses by less than its median step.
     - ``tests/test_measure.py`` (a known sine whose window edge falls within a step of a period boundary, and one short by more than a step).
   * - The window opened two periods after the ramp at any frequency, so above about 40 kHz it opened inside start-up (at 100 kHz the error read -17.7 % from a 6-period run against -12.1 % settled).
     - moderate
     - The window opens after two periods and after 110 us (the ramp and the start-up limit), and the deck runs four periods past that.
     - ``tests/test_measure.py`` (a record whose first periods have not settled, and the deck's length against the allowance).
   * - core_loops repeated the output device's size by hand to read the sink shares, so a resize would have drifted.
     - moderate
     - ``benches/drive_copies.py`` copies the xdrive line of ``spice/thamax_core.sp`` into the sourced decks.
     - ``tests/test_drive_copies.py``, and core_loops at every corner in sign-off with the resized output device.
   * - requirements.txt did not pin the versions that CI installs.
     - moderate
     - Every package of the venv is pinned.
     - ``bash .ci/run`` on a clean clone.
   * - The design notes read "every sample's common mode within 4.8 mV of vcm" as a pass.
     - moderate
     - The notes now say what that spread cost the mean.
     - the common-mode section of the design notes.
   * - The datasheet called the extracted path_offset stricter than the schematic's, but each is a draw of one spread.
     - moderate
     - The datasheet labels the figure extracted and says it does not bound the schematic's.
     - the datasheet's Electrical characteristics.

Fourth round: the trim and the hold modes
-----------------------------------------

The fourth revision of the plan added the offset trim, the hold modes, the envelope filter, power-down and the splitter's layout. A reader who had no part in it worked its cases by hand against the netlists. The findings below are those on the trim and the hold modes, with the third round's findings on the trim that this revision builds. The envelope's findings follow in the next table.

.. list-table::
   :header-rows: 1
   :widths: 28 10 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A 6-bit sign-magnitude code cannot give +/-2.5 mV in 80 uV steps: 31 steps of 80 uV are 2.48 mV nominal and 1.83 mV with the resistors low and hot.
     - serious
     - Each trim is a sign and a 6-bit magnitude (63 steps a side), about 62 uV nominal, and its range is at least +/-3 mV at every corner.
     - trim_range_dm, trim_range_cm, trim_step_dm and trim_step_cm at every corner, from the trim bench.
   * - The trim search across 30 samples would push CI past 30 min at about 180 s a sample.
     - serious
     - One stepped transient and one residual run a sample (the trim bench), the trimmed rectify on the nominal die at each corner (trim_rectify), and the trimmed rectify across samples as a make target.
     - the CI time of the clean-clone run, named in the README, and ``make yield``.
   * - The trim's temperature drift is hidden by the resistor coefficient that ngspice drops: a 1.5 mV correction from I_unit R loses about 0.22 mV at 85 C.
     - moderate
     - The trim bench prints the residual at -20 and 85 C of a trim made at 27 C, as simulated and with the correction scaled by the kit's coefficient, and the datasheet states the drift. The form I_unit R was kept (see the design notes).
     - the trim bench's residual_*_cold_mv and residual_*_hot_mv figures at tt, with their _scaled forms.
   * - The DM trim pair's tail drains the controlled sinks: 0.3 uA of auxiliary tail takes them from 0.81 to 0.66 uA, under a third of the branch.
     - moderate
     - Both folding sources carry half of the auxiliary tail more (W = 85 against 79).
     - path_offset, common_offset_sigma and balance_spread at tt and slow_cold, and common_offset at every corner.
   * - Nulling c at the envelope's output puts the buffer's offset on out and beyond trim_cm's range.
     - serious
     - The search nulls c and d at out, and trim_cm's range is +/-3 mV. The buffer's own trim comes with the envelope filter.
     - trim_residual_c and trim_residual_d over 30 samples at tt, and trim_range_cm at every corner.
   * - A trim search that waits for env would push CI past 25 min.
     - serious
     - c and d are read at out in every sample, and each dc reading takes a long maximum time step.
     - the CI time of the clean-clone run.
   * - Binary-weighted units are not monotonic by construction: the carry at the top bit has a DNL sigma of about 8 units' mismatch.
     - moderate
     - Units of 40 um2 (DNL sigma near 0.13 LSB at the carry from 31 to 32), shown on the DAC alone. A bit 5 drawn at the weight of bit 4 is the planted fault.
     - trim_monotonic_dm, _cm and _env over 30 samples at tt and on the nominal die at every corner (the _corners rows), and ``tests/faults/trim_weight.patch`` (caught by trim_monotonic_dm_corners).
   * - The hold switch's off rule compared the wrong currents. Leakage into the first-stage node is an offset of I/gm1, and 1 nA is 45 uV of c at 85 C.
     - moderate
     - L is 0.5 um, the drain is the inner diffusion, and the off current at fast_hot is read at the VSD the switch sees in operation (1.3 pA).
     - common_offset at fast_hot, and the hold bench of signoff/thamax_core.toml (design notes).
   * - The resistor coefficient paired with the res corners was never simulated, so its effect on the margins was not known from a run.
     - moderate
     - ``make tc-crossings`` runs the loop, offset and start-up benches at slow_cold and fast_hot on netlist copies whose poly resistors carry the coefficient. It found the slow CM path's steering tail out of saturation at slow_cold, which was mended.
     - ``make tc-crossings``, recorded in the design notes.

Fourth round: the envelope filter and power-down
------------------------------------------------

The same reader's findings on the envelope filter and power-down, with the third round's finding on power-down, are covered as below.

.. list-table::
   :header-rows: 1
   :widths: 28 10 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Power-down could not reach 1 uA on the bench, and nodes floated. The bench's 5 uA source kept flowing, ibias, kick and both first-stage nodes floated, and an output device could drive out.
     - serious
     - pd asserts both holds through the hold gates, rails every bias line (ibias, nbias, ncas and kick to vss, pgate, pbias, pcas and vclamp to vdd), opens the envelope buffer's tail and sink, and pulls out and env weakly to vss. The bench turns its 5 uA source off with pd and reads the current from a transient.
     - pd_current at tt (every corner printed), from the powerdown bench.
   * - Nulling c at env puts the buffer's offset on out and beyond trim_cm's range, and leaves out with -b, 8.6 % sigma at 10 mV.
     - serious
     - The buffer has its own trim pair (2/12 of its input pair) and a third DAC on trim_env. The search nulls c and d at out, and b = env - out in a fast-mode run of its own.
     - env_trim_residual, trim_range_env and trim_step_env at every corner on the nominal die, trim_monotonic_env over 30 samples, and b's residual across 30 samples in ``make yield`` (built, not yet run on this revision).
   * - Power-down current rises to tens of uA as floating nodes drift. The folding nodes leak low, the kick detector then pulls kick up, and the first-stage nodes turn the output devices on.
     - serious
     - pd pulls the folding nodes to vdd and the first-stage nodes to vss, and holds each trim DAC's start-up kick off. The bench starts from the drifted state, set by .ic.
     - pd_current, read from that state.
   * - Power-down empties the CM lag capacitor, so out misses its wake-up by 100 to 120 us.
     - serious
     - The switches sit on the lag capacitor's two lower plates and float them in pd, so the lag node keeps its charge (3 mV in 50 ms at fast_hot), and the slow path's capacitor is shorted. cmfb is never grounded.
     - wakeup at every corner.
   * - env's 1 ms wake-up in the fast mode does not close, because the filter capacitor empties in pd.
     - serious
     - env's wake-up is stated from its time constant, from the model, and is not a row.
     - the datasheet's wake-up table (``make envelope-records``).
   * - A trim search that waits for env would push CI past 25 min.
     - serious
     - c and d are read at out in every sample. b is read on the nominal die in CI, in a run of about 1.4 ms with a 5 us maximum step, and across samples in ``make yield``. The bench holds the filter capacitor at its expected level until start-up is over.
     - the CI time of the clean-clone run, named in the README.
