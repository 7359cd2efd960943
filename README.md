# thamax

thamax is the EMG envelope channel of a wearable biopotential chip, in SKY130 (sky130A): a diode-less full-wave precision rectifier and the envelope filter after it. A fully differential splitter turns the single-ended input into an antiphase pair around vcm, and a winner-takes-all core of two NMOS-input Miller followers passes the higher of the pair to out = vcm + |x| into 10 pF, for x up to 300 mV peak and up to 10 kHz through a 10 kOhm source. A first-order passive section of 160 MOhm and 100 pF and a unity-gain buffer put the EMG linear envelope, |x| low-passed at 10 Hz, on env (vcm plus the envelope, into 10 pF). env_fast moves the cut-off to 1 kHz for test and fast tracking, and pd powers the whole macro down. Three on-chip trim DACs null the offsets of each die at test, and two hold modes let the tester read each path alone.

```
 vs = vcm + x --10 kOhm-- in --Rin--+----------------+  outp = vcm + x   +-- follower a (fba) --+
                                    | thamax_splitter +----------------->|                      +-- PMOS CS --+
 vcm --------------------Rref-------+ FD two-stage    |  outn = vcm - x  |                      |             +-- out = vcm + |x|, 10 pF
                                    | OTA, CT-CMFB,   +----------------->+-- follower b (fbb) --+-- PMOS CS --+
                                    | Rf || Cf,       |                     thamax_core          shared NMOS sink
                                    | DM and CM trim  |                     hold switches
                                    +-------+--------+
 out --R1 1.6 MOhm--+--R2 158 MOhm--+-- filter, 100 pF MIM --> buffer (trim pair on envp, envn) --> env, 10 pF    thamax_envelope
                    +--- switch, closed by env_fast ---+
 thamax_trim: three DACs (sign + 6 bits) <-- trim_dm[6:0], trim_cm[6:0], trim_env[6:0]; hold gates; pd buffer
 ibias 5 uA --> thamax_bias --> nbias, ncas, pbias, pcas, vclamp to every block; pd rails them
```

The whole circuit is built at transistor level, and the follower core is drawn, checked and extracted. A Verilog-A model with committed constants for every corner runs the records that are too long for transistors. Every row of the specification is met at every corner, with the core extracted wherever the specification asks for it, and after the trim search every one of 30 dies holds its residual common offset and path difference within 0.1 mV. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## Trim and hold modes

Write the two paths' offsets at out as oa and ob. The output is c + |x - d|, with the common offset c = (oa + ob)/2 and the difference d = (ob - oa)/2, so the mean follows c and the lobes follow d. The DM trim moves outp up and outn down, which moves d. The CM trim moves both, which moves c. Each trim is an auxiliary NMOS pair beside the pair it trims (the splitter's input pair, and the slow CM correction's preamplifier), whose gate difference is set by a DAC of a sign and a 6-bit magnitude in thamax_trim. A DAC's output is a unit current times a res_xhigh_po resistor, so its step follows the resistor's corner and, in silicon, its temperature coefficient. Code 0 leaves both gates on vcm, so the untrimmed rows are unchanged.

The envelope's buffer has a trim pair of the same kind, on a third DAC (trim_env), which moves env alone.

hold_b high turns follower b's output device off, so out - vcm = oa at x = 0, and hold_a high gives ob. The trim bench is the test program: one transient at x = 0 reads ob, oa and codes +63 and -63 of each trim, computes the codes that null c and d, and a second run reads the residual. On the nominal die a fast-mode run then reads b = env - out at trim_env 0, +63 and -63, and a last run reads b's residual with its code. The chip's register file holds the codes.

## Envelope, fast mode and power-down

out drives R1 (1.53 MOhm) and R2 (158 MOhm) of res_xhigh_po into 106 pF of MIM, and a two-stage NMOS-input buffer of the core's form (2.5 uA) copies that node to env. A passive section has a dc gain of exactly one, so env's mean is out's mean plus the buffer's offset b. The cut-off is near 10 Hz, and env_fast closes a T-switch across R2 for about 1 kHz. The switch's middle node and wells follow env, so no junction sits across the 160 MOhm in the 10 Hz mode, where every pA into the filter would move env by 0.16 mV. b has its own trim pair and a third DAC (trim_env), and the trim search nulls b = env - out in the fast mode after it nulls c and d at out, so both outputs end trimmed.

pd asserts both holds, rails every bias line, holds the splitter's folding and first-stage nodes and each DAC's start-up kick, floats the CM loop's lag capacitor so that it keeps its charge, opens the buffer's tail and sink, and pulls out and env weakly to vss. The chip's 5 uA reference is expected to stop with pd. Leaving pd, out settles within 45 us (wakeup row, CI run of e4c5678). env then follows its own time constant, which the datasheet gives from the model.

## Results

Every figure below comes from the clean-clone CI run of commit e4c5678 on 2026-12-26 (`bash .ci/run` with HOME empty, which runs `make test`: `signoff run` on signoff/thamax.toml and signoff/thamax_core.toml, signoff 1.6c, then pytest). Both configurations end with SIGNOFF PASS, and the run took 21 min 31 s on 8 cores. The splitter, the bias, the trim DACs and the envelope are simulated as schematics with estimated wire loads, and the core as extracted by Magic from its GDS (capacitance only). The core's own configuration passes DRC (KLayout's deck and Magic's rules), LVS, extraction, its planted fault and its row. The offset rows are simulated with the extracted core too, where each drawn finger takes its own mismatch draw. The specification asks for path_offset on the schematic. signoff's own table labels every row of the models configuration "on the schematic", including the rows that simulate the extracted core. The envelope rows env_cutoff, env_cutoff_fast, env_buffer_phase, env_noise and env_leakage come from benches of the envelope alone.

| row | limit | tt | slow_cold | fast_hot | slow_passives_low | status |
|---|---|---|---|---|---|---|
| mean_error (A = 100 mV, 10 kHz, extracted core) | within 2 % | -0.746 % | -1.04 % | -0.480 % | -1.27 % | met |
| lobe_balance (extracted core) | within 1 % | -0.093 % | -0.146 % | -0.067 % | -0.100 % | met |
| path_offset (sigma, 30 seeds, extracted core) | at most 1.5 mV | 0.925 mV | 0.870 mV |  |  | met |
| splitter_balance | within 0.5 % | -0.104 % | -0.162 % | -0.076 % | -0.110 % | met |
| splitter_dm_phase | at least 50 deg | 72.1 deg | 79.5 deg | 61.5 deg | 58.0 deg | met |
| splitter_cm_phase | at least 50 deg | 60.2 deg | 61.1 deg | 57.6 deg | 56.4 deg | met |
| follower_a_win_phase (extracted core) | at least 50 deg | 56.2 deg | 60.3 deg | 51.9 deg | 53.2 deg | met |
| follower_b_win_phase (extracted core) | at least 50 deg | 56.1 deg | 60.3 deg | 51.9 deg | 53.2 deg | met |
| follower_a_cross_phase (extracted core) | at least 50 deg | 57.4 deg | 60.9 deg | 54.2 deg | 55.6 deg | met |
| follower_b_cross_phase (extracted core) | at least 50 deg | 57.4 deg | 60.9 deg | 54.2 deg | 55.6 deg | met |
| startup | at most 100 us | 45.5 us | 45.2 us | 43.8 us | 47.1 us | met |
| startup_vcm_late (the project's own row) | at most 100 us | 45.5 us | 45.2 us | 43.8 us | 47.1 us | met |
| supply_power | at most 240 uW | 225.2 uW |  |  |  | met |
| function_typical (A = 300 mV) | within 2 % | -0.327 % |  |  |  | met |
| function_corners (A = 300 mV) | within 2 % | -0.327 % | -0.422 % | -0.386 % | -0.719 % | met |
| small_signal_error (A = 10 mV, 1 kHz, untrimmed, stretch) | within 5 % | -1.60 % |  |  |  | met (stretch) |
| model_agreement (Verilog-A model against transistors) | within 0.5 % | -0.022 % | -0.026 % | -0.010 % | -0.011 % | met |
| common_offset_sigma (the project's own row, sigma of c, 30 seeds, untrimmed) | at most 0.7 mV | 0.515 mV | 0.483 mV |  |  | met |
| common_offset (the project's own row, c on the nominal die, untrimmed) | within 0.3 mV | -0.085 mV | -0.281 mV | 0.190 mV | -0.275 mV | met |
| balance_spread (the project's own row, dc balance in every one of 30 seeds) | within 0.5 % | -0.160 to 0.229 % | -0.161 to 0.230 % |  |  | met |
| model_constants (the project's own row, largest fitted-to-committed gap) | at most 1 % | 0.00024 % | 0.00036 % | 0.00047 % | 0.00047 % | met |
| trim_monotonic_dm (the project's own row, least DAC step, every one of 30 seeds) | above 0 | 314 uV at the least |  |  |  | met |
| trim_monotonic_cm (the project's own row, as above) | above 0 | 324 uV at the least |  |  |  | met |
| trim_residual_c (the project's own row, c after the search, every one of 30 seeds) | within 0.1 mV | -0.041 to 0.047 mV |  |  |  | met |
| trim_residual_d (the project's own row, d after the search, every one of 30 seeds) | within 0.1 mV | -0.027 to 0.044 mV |  |  |  | met |
| trim_range_dm (the project's own row, at out) | at least 3 mV | 4.22 mV | 4.27 mV | 4.04 mV | 3.18 mV | met |
| trim_range_cm (the project's own row, at out) | at least 3 mV | 3.95 mV | 4.44 mV | 3.37 mV | 3.22 mV | met |
| trim_step_dm (the project's own row, mean step at out) | at most 80 uV | 66.9 uV | 67.8 uV | 64.1 uV | 50.5 uV | met |
| trim_step_cm (the project's own row, mean step at out) | at most 80 uV | 62.7 uV | 70.6 uV | 53.5 uV | 51.2 uV | met |
| trimmed_small_signal (the project's own row, A = 10 mV, 1 kHz after the search) | within 5 % | 0.227 % | 0.071 % | 0.195 % | -0.198 % | met |
| env_error (the project's own row, A = 100 mV, 10 kHz, fast mode) | within 2 % | -0.873 % | -1.36 % | -0.157 % | -1.49 % | met |
| env_tracking (the project's own row, mean(env) - mean(out), untrimmed) | within 0.3 mV | -0.080 mV | -0.204 mV | 0.205 mV | -0.141 mV | met |
| env_cutoff (the project's own row, 10 Hz mode, envelope alone) | 6.5 to 15 Hz | 9.8 Hz | 7.6 Hz | 13.0 Hz | 13.0 Hz | met |
| env_cutoff_fast (the project's own row, 1 kHz mode, envelope alone) | 650 to 1500 Hz | 967.3 Hz | 729.0 Hz | 1299 Hz | 1211 Hz | met |
| env_buffer_phase (the project's own row, buffer alone into 10 pF) | at least 50 deg | 67.1 deg | 71.6 deg | 63.0 deg | 59.1 deg | met |
| env_noise (the project's own row, 1 Hz to 1 kHz, 10 Hz mode) | at most 30 uV | 9.38 uV |  |  |  | met |
| env_leakage (the project's own row, 10 Hz mode's shift from leakage) | within 0.3 mV | -1.7e-05 mV | -5.4e-05 mV | 0.00027 mV | -3.9e-05 mV | met |
| env_trim_residual (the project's own row, b after the search, nominal die) | within 0.1 mV | -0.022 mV | 0.040 mV | -0.035 mV | 0.0026 mV | met |
| trim_range_env (the project's own row, at env) | at least 3.4 mV | 4.46 mV | 4.79 mV | 4.03 mV | 3.58 mV | met |
| trim_step_env (the project's own row, mean step at env) | at most 80 uV | 70.8 uV | 76.1 uV | 64.0 uV | 56.9 uV | met |
| trim_monotonic_env (the project's own row, least DAC step, every one of 30 seeds) | above 0 | 298 uV at the least |  |  |  | met |
| trim_monotonic_dm_corners (the project's own row, least DAC step on the nominal die) | above 0 | 343 uV | 355 uV | 294 uV | 258 uV | met |
| trim_monotonic_cm_corners (the project's own row, least DAC step on the nominal die) | above 0 | 342 uV | 355 uV | 294 uV | 258 uV | met |
| trim_monotonic_env_corners (the project's own row, least DAC step on the nominal die) | above 0 | 343 uV | 355 uV | 294 uV | 258 uV | met |
| model_env_agreement (the project's own row, model's env against transistors', fast mode) | within 0.5 % | -0.066 % | -0.185 % | -0.045 % | -0.262 % | met |
| pd_current (the project's own row, from the drifted state, 5 uA source off) | at most 1 uA | 0.0047 uA |  |  |  | met |
| wakeup (the project's own row, out within 2 mV after pd falls) | at most 100 us | 44.3 us | 41.5 us | 41.5 us | 42.4 us | met |
| follower_win_phase_drawn (thamax_core.toml, core alone, extracted) | at least 50 deg | 57.7 deg | 61.8 deg | 53.6 deg |  | met |

Blank cells are corners that the row does not ask for. slow_passives_low (ss, 1.62 V, -20 C, resistors and capacitors low) is a corner of the project's own, kept because the splitter's DM margin missed there once (see the design notes). The planted faults of the models configuration are caught at every corner they run: the fast CMFB's sense polarity swapped (startup), the Rf on the outn side drawn 5 % long (model_agreement), bit 5 of the DM DAC drawn at the weight of bit 4 (trim_monotonic_dm_corners, on the nominal die at the four corners, where every die folds back), and the envelope's mode switch driven on the wrong polarity (env_cutoff, which reads the 1 kHz cut-off in the 10 Hz mode). The core's configuration catches a finger of the input array wired to the wrong side (LVS). The plot below shows out against vcm + |x| at tt, from `make` (written by `thamax/plot.py`).

![rectify at tt](doc/rectify_tt.png)

The new devices moved every sample's mismatch draw, so the untrimmed sigmas of this run are a fresh draw of the same spread (path_offset 0.83 mV and c 0.45 mV on the draw before). One `make yield JOBS=8` on commit 16f8049 (41 min on 8 cores, 240 runs with the core extracted) ran the rectify bench over 30 samples at tt and slow_cold, untrimmed and after the trim search on each sample. Untrimmed, the mean error at 100 mV has a sigma of 0.85 % at tt and 0.80 % at slow_cold and lies beyond 2 % on 2 and 4 samples, the lobes have a sigma of 1.6 and 1.5 % and lie beyond 1 % on 20 and 18, and the error at 10 mV and 1 kHz has a sigma of 8.9 and 8.3 % and lies beyond 5 % on 19 and 18. Trimmed, every one of the 60 dies holds the mean error at 100 mV within -1.20 to +0.16 % (sigma 0.41 and 0.40 %), the lobes within -0.46 to +0.24 %, and the error at 10 mV within -1.5 to +1.9 %. The tables are doc/rectify_spread.rst and doc/rectify_spread_trimmed.rst, and the datasheet sets them side by side.

The core is drawn by `layout/thamax_core.py` (klayout.db) from the sizes in its netlist. Both followers' input pairs form one common-centroid array with dummies, and the mirrors another. The hold switches sit beside the output cascodes.

![core layout](doc/thamax_core_layout.png)

## Model

`model/thamax.va` is compiled by OpenVAF (`make model` writes build/model/thamax.osdi), and `model/corners.sp` holds one `.model` card a corner. It has every pin of thamax: each CMOS pin is a smooth threshold against vdd/2, each code shifts the paths' offsets (or env, for trim_env) by its fitted step, a hold removes a path, env is a first-order low pass of out with the fitted cut-off of the mode that env_fast sets, plus the buffer's offset, and pd removes the supply current and pulls out and env to vss. `make model-fit` runs the model_fit bench at the four corners and writes the constants that it fitted from block simulations of the transistors. In sign-off the model_fit bench fits them again and prints them beside the committed ones (row model_constants), and the model bench computes agreement_pct and env_agreement_pct from the committed cards alone, so a circuit change that is not refitted fails. `make emg` runs a synthetic EMG burst record at tt with env in the 10 Hz mode beside an ideal first-order 10 Hz envelope, and `make envelope-records` writes env's ripple against input frequency and its wake-up after pd. Their results are in doc/model_records.rst and the datasheet. The model's equations and fit are described in the design notes.

## Open items

Every row of the specification and of the project is met as ngspice simulates it. `signoff/pending` lists two misses that appear once res_xhigh_po's temperature coefficient, which ngspice drops, is applied by hand. The CM trim's range at fast_hot reads 2.88 mV against its 3 mV (`make tc-crossings` on commit 16f8049), because an I R step spreads by 1.75 over the extremes, and the DACs need a resistor-ratio output to hold their window there. The envelope's 1 kHz cut-off reads 646 Hz at slow_cold against 650 Hz, because its spread with the coefficient (2.30) fills its window (2.31). The trim is made at 27 C, and its correction follows the coefficient, about -13 % of the correction at 85 C, so a full-range trim of 3 mV drifts by about 0.4 mV over temperature (datasheet). The supply power reaches 246 uW at the fast crossing with the passives high (development run of `make crossings` on commit b9c8100), where the specification sets no power limit. `make yield`, `make sweep` and `make tc-crossings` were not rerun on this revision, so the spread tables, the sweep and the crossing figures are of the commits they name, before the envelope; the trimmed spread now also reads env at 100 mV, with b trimmed on each sample.

## Setting up and running

Two commands do everything on a fresh machine of this project's kind:

```
make          # the rectify bench at tt, its figures printed, and build/rectify_tt.png
make test     # signoff run on every configuration in signoff/, then the measurement tests (pytest)
```

Both create a Python venv in `.venv` with numpy, scipy, pytest, matplotlib and klayout from PyPI, at the versions pinned in requirements.txt, and build the core's GDS in `build/gds`. They need ngspice, the sky130A PDK under `$PDK_ROOT`, and the `signoff` command, which the project needs for sign-off and does not ship. Only a last line of SIGNOFF PASS from `signoff run` is signed off. `make test` also compiles the model with OpenVAF, which must be on the path. CI runs `bash .ci/run`, which installs the Debian packages it uses and then calls `make test`.

`make datasheet RUN_LABEL="signoff run, commit abc1234"` draws the datasheet's figures (doc/rectify_100_300.png and doc/offset_spread.png) and writes its table of electrical characteristics (doc/characteristics.rst) from the sign-off runs of both configurations that are already in `build/signoff`, and redraws the layout picture. It stops with a message when a run is missing. The label names those runs in the table.

While designing, one bench at one corner is run with `signoff sim signoff/thamax.toml BENCH --corner tt`. `make sweep` and `make emg` run the model's long records outside CI, the amplitude sweep with transistor points beside it and a synthetic EMG burst record, and doc/model_records.rst holds their results. `make crossings` runs the shortest benches once at the corners outside the locked set (ff at 85 C and 1.62 V, and ff with the passives high), as recorded in the design notes.

`make tc-crossings` runs splitter_loops, core_loops, offset and startup at slow_cold and fast_hot on netlist copies whose res_xhigh_po bodies carry the kit's temperature coefficient, which ngspice drops (`thamax/tc.py` writes them, the core's from its extraction, and reads the slow CM path's tails against their VDSAT). Its figures are in the design notes.

`make yield` runs the rectify bench over 30 mismatch samples at tt and at slow_cold, at 100 mV, 10 kHz and at 10 mV, 1 kHz, with the core extracted, through `signoff sim` on spread/thamax.toml, and then the same after the trim search on each sample (bench trim_rectify_spread), which writes doc/rectify_spread_trimmed.rst and .png. That configuration includes signoff/thamax.toml and adds stretch rows on a second name of the rectify bench, so CI never runs it and nothing is gated by it. `thamax/spread.py` then reads every sample's run and writes doc/rectify_spread.rst (each sample's error_pct, lobe_mismatch_pct and split_mismatch_pct, with their mean, sigma, least and greatest) and doc/rectify_spread.png. A sample whose run failed is listed as failed, and the target fails. The 240 runs of both spreads took 318 core-minutes (41 min at JOBS=8 on commit 16f8049). `JOBS` sets the parallel runs (2 by default), and `make yield SPREAD_SAMPLES=3 SPREAD_CORNERS=tt` is a short trial.

## Ports

| pin | kind | level | note |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | |
| vss | ground | 0 V | |
| in | input | vcm + x, x up to 300 mV peak, 10 kHz | from a 10 kOhm source |
| vcm | input | 1.0 V | reference arm and CMFB reference |
| ibias | input | 5 uA into the pin | sunk by the bias diode |
| out | output | vcm to vcm + 0.3 V | into 10 pF, the rectifier's output |
| env | output | vcm + mean of \|x\| | into 10 pF, the envelope |
| trim_dm[6:0], trim_cm[6:0], trim_env[6:0] | CMOS inputs | bit 6 the sign, 0 untrimmed | the trim codes |
| hold_a, hold_b | CMOS inputs | high holds that follower off | test modes |
| env_fast | CMOS input | high: 1 kHz cut-off | test and fast tracking |
| pd | CMOS input | high: power-down | the bias source is expected to stop with it |

## Files

| path | contents |
|---|---|
| spice/thamax_bias.sp | bias distribution from the 5 uA, with wide-swing cascode gates and the clamp reference line |
| spice/thamax_splitter_ota.sp | fully differential folded-cascode OTA with NMOS common-source outputs, Miller compensation, a CT-CMFB with its slow correction path, and the DM and CM trim pairs |
| spice/thamax_splitter_res.sp | Rin, Rref, the two Rf and their Cf, all res_xhigh_po and MIM |
| spice/thamax_splitter.sp | the splitter, OTA and network with the CMFB tie |
| spice/thamax_core.sp | the follower and the core: two followers with cascoded mirrors, current-steering clamps and hold switches, and the shared sink |
| spice/thamax_trim.sp | the trim DAC (placed three times), the hold gates and the power-down buffer |
| spice/thamax_envelope.sp | the envelope filter, its fast-mode switch, its buffer with the trim pair, and the power-down pulls |
| spice/thamax.sp | the top level |
| layout/thamax_core.py | the core's layout in klayout.db, drawn from the sizes in spice/thamax_core.sp (`make layout`) |
| layout/render.py | the PNG of a GDS (`make layout-png` writes doc/thamax_core_layout.png) |
| tests/faults/ | the planted faults, as patches |
| benches/ | the sign-off decks (the envelope alone in env_alone, env_loop and env_noise, power-down in powerdown), `nodesets.py`, which gives the loop benches their operating point from a transient, `drive_copies.py`, which adds the bench copies of the output device (core_loops, hold) and of the hold switch (hold) at the sizes of their lines in spice/thamax_core.sp, and `op_table.py`, which writes the operating-point table |
| crossings/ | configurations with the corners outside the locked set, for `make crossings` |
| spread/ | the configuration of the rectify spread across mismatch, for `make yield` |
| thamax/measure.py | the rectify bench's figures from its waveforms |
| model/thamax.va, model/corners.sp | the Verilog-A model, and its constants at each corner (generated by `make model-fit`) |
| thamax/model.py, thamax/fit.py | the model bench, and the fit of the model's constants from its block simulations |
| thamax/plot.py | the PNGs of rectify runs and of a mismatch row's samples |
| thamax/sweep.py, thamax/emg.py | the model's amplitude sweep and EMG record (`make sweep`, `make emg`), with doc/sweep.csv, doc/sweep.png and doc/emg.png |
| thamax/envelope_records.py | env's ripple against input frequency and its wake-up after pd, from the model (`make envelope-records`, doc/envelope_records.rst and .png) |
| doc/model_records.rst | the results of both records |
| thamax/spec.py | the rows, corners and drawn cells of a signoff configuration |
| thamax/samples.py | a mismatch row's figure from each sample's log, and its sigma |
| thamax/spread.py, doc/rectify_spread.rst, doc/rectify_spread.png | the rectify spread across mismatch (`make yield`), its table and its plot |
| thamax/trim.py | the trim search and trimmed rectify command benches (decks benches/trim.sp, benches/trim_rectify.sp) |
| thamax/tc.py, tc/ | the netlist copies and configuration of `make tc-crossings` |
| thamax/characteristics.py | the datasheet's electrical characteristics table from signoff's values.csv |
| tests/ | pytest tests of the measurement (on cases written by `tests/cases/make_cases.py`), of the datasheet's table and plots (on cases written by `tests/cases/make_sheet_cases.py`), of the nodeset writer (on the small files in `tests/cases/nodesets`) and of core_loops' device copies, of the rectify spread's reading and statistics, of the model's fit and bench, and of the sweep and EMG records (the sweep's bad records in `tests/cases/sweep`) |
| signoff/ | the configurations (thamax.toml for the whole circuit, thamax_core.toml for the drawn core), the locked limits and the pending list |
| doc/design_notes.rst | the operating-point table, levels, sizing, loop benches, layout, corner crossings and design failures |
| doc/design_review.rst | the plan's review findings and what covers each |

## Benches

| bench | drives | prints |
|---|---|---|
| rectify | the whole circuit (trim and hold pins low through 1 kOhm, as in every whole-circuit deck), vcm + amp sin(2 pi freq t) through 10 kOhm into 10 pF after a 10 us supply ramp, for two periods or 110 us, whichever is longer, and then four periods | error_pct, lobe_mismatch_pct, split_mismatch_pct, power_uw, recovery_us, and with env_fast high, env_error_pct, env_tracking_mv and env_settle_uv (by `thamax/measure.py`) |
| offset | the whole circuit at x = +20 mV, then -20 mV, each read 90 us and more after the ramp's start, once the slow CM correction has settled | path_offset_mv, core_offset_mv, splitter_offset_mv, splitter_cm_mv, common_offset_mv, balance_dc_pct |
| splitter_loops | OTA and network with the bias and the core as load, Tian probes at the outputs and at the CMFB tie | splitter_cm_mv, dm_pm_deg, cm_pm_deg |
| core_loops | three copies of the whole circuit, a winning, b winning and both at crossover (3:1, 1:1, 1:3, found by a dc sweep of x), whose sink shares are read from copies of the output device | win_a_pm_deg, win_b_pm_deg, cross_a_pm_deg, cross_b_pm_deg |
| core_alone (thamax_core.toml) | the extracted core with its bias, each input through a model of the splitter's output impedance, 10 pF | win_pm_deg |
| splitter_zout (run with `signoff sim`, no row reads it) | the splitter with its loops closed, current injected into outp | zout_dc_ohm, zout_100k_ohm, zout_1meg_ohm, zout_1meg_deg, zout_10meg_ohm |
| hold (thamax_core.toml, run with `signoff sim`, no row reads it) | the core with its bias as in model_core at x = 0, +20 and -20 mV, with no hold, holdb_n low and holda_n low in turn, and bench copies of the output devices and of the switches | oa_mv, ob_mv, hold_a_match_uv, hold_b_match_uv, hold_a_drop_mv, hold_b_drop_mv, held_a_na, held_b_na, switch_vsd_v, loser_ua, off_leak_na |
| startup | the whole circuit with a 10 us supply ramp at x = +50 mV, once with vcm and in present and once with both rising after vdd | 45.5 us | 45.2 us | 43.8 us | 47.1 us | vcm_first_us, vcm_late_us, settle_us |
| model (a command bench, `python3 -m thamax.model agreement`) | benches/rectify.sp and the committed model on benches/model_rectify.sp at 100 mV, 10 kHz, env_fast high, and the trim search on the model | agreement_pct, env_agreement_pct, transistor_error_pct, model_error_pct and their env forms, model_dm_step_uV, model_cm_step_uV |
| model_fit (a command bench, `python3 -m thamax.model fit`) | the block decks benches/model_dc.sp (whole circuit at x = +20 and -20 mV and a 50 kHz tone), benches/model_core.sp (the core alone: steps and a 50 mV crossing sine) and benches/model_env.sp (the envelope alone: ac in both modes and dc), the trim search, and the model on benches/model_crossing.sp to fit travel | each constant fitted and committed with its gap, largest_gap_pct, refit_error_pct |
| trim (a command bench, `python3 -m thamax.trim search`) | the whole circuit at x = 0 in one transient: hold_a, hold_b, then DM +63 and -63 and CM +63 and -63 with hold_b, each read at the end of its plateau and checked for settling; a residual run with the codes found; on the nominal die a fast-mode run at x = 0 with trim_env at 0, +63 and -63 (the filter held at vcm until 100 us, then 1.3 ms to settle), reading b = env - out, and a residual run with its code; at tt on the nominal die the residual run at -20 and 85 C | oa_mv, ob_mv, dm_step_uv, cm_step_uv, dm_range_mv, cm_range_mv, dm_code, cm_code, residual_c_mv, residual_d_mv, and on the nominal die b_mv, env_step_uv, env_range_mv, env_code, residual_b_mv; at tt residual_{c,d}_{cold,hot}_mv with their _scaled forms |
| trim_rectify (a command bench, `python3 -m thamax.trim rectify`) | the search of the trim bench, then the rectify deck at 10 mV, 1 kHz with the codes found; with `--envelope` (make yield) b's search too, and env read | error_pct, lobe_mismatch_pct, split_mismatch_pct, dm_code, cm_code, and with `--envelope` env_error_pct, env_tracking_mv, env_code |
| trim_dac | thamax_trim alone, its three DACs stepped through all 127 codes in sign-magnitude order, 2 us a code, from pins with 10 ns edges through 1 kOhm | {dm,cm,env}_min_step_uv, _lsb_uv and _zero_uv |
| env_alone | thamax_envelope alone with its bias, out on an ideal source at vcm + 0.1 V: ac in both modes, dc in both modes, the trim pair's gain, current on and in pd | cutoff_hz, cutoff_fast_hz, offset_mv, leak_mv, trim_gain, supply_ua, pd_na |
| env_loop | the envelope's buffer alone into 10 pF, Tian's probes at a break of its unity feedback | pm_deg, ugf_hz |
| env_noise | thamax_envelope alone in the 10 Hz mode, .noise of env from 1 Hz to 1 kHz, with a linear copy of the filter for the poly bodies' noise, which the kit's model leaves out | 9.38 uV |  |  |  | noise_uv, model_uv, body_uv |
| powerdown | the whole circuit from the state that a long pd leaves (set by .ic), pd high with the 5 uA source off until 20 us, then pd low, x = +50 mV | pd_current_ua, wakeup_us |

error_pct is the mean of out - vcm over every whole period after the first two, against 2A/pi. Above about 18 kHz the window opens only 110 us into the record instead, which is the supply ramp and the start-up row's 100 us bound, so it never starts inside start-up. A period boundary that the record misses by less than one time step counts as reached. The lobes are split at the input's zero crossings, and lobe_mismatch_pct is their difference over their mean. split_mismatch_pct compares the fundamentals of outp and outn. recovery_us is the mean time from each crossing of outp and outn until out tracks their maximum again within 1 % of A. env is read over the last three periods. The bench holds the filter capacitor at vcm + 2A/pi through a bench switch until 80 us, so what is left to settle is out's own error, a first-order decay whose share of each period's mean shrinks by the same ratio every period. env_error_pct is the settled mean (the last period's mean plus that geometric remainder, printed as env_settle_uv) against 2A/pi, and env_tracking_mv is the settled mean less out's mean over the last period.
