# thamax

thamax is a diode-less full-wave precision rectifier for the EMG envelope channel of a wearable biopotential chip, in SKY130 (sky130A). A fully differential splitter turns the single-ended input into an antiphase pair around vcm, and a winner-takes-all core of two NMOS-input Miller followers passes the higher of the pair to one output. The output is vcm + |x| into 10 pF, for x up to 300 mV peak and up to 10 kHz through a 10 kOhm source.

```
 vs = vcm + x --10 kOhm-- in --Rin--+----------------+  outp = vcm + x   +-- follower a (fba) --+
                                    | thamax_splitter +----------------->|                      +-- PMOS CS --+
 vcm --------------------Rref-------+ FD two-stage    |  outn = vcm - x  |                      |             +-- out = vcm + |x|, 10 pF
                                    | OTA, CT-CMFB,   +----------------->+-- follower b (fbb) --+-- PMOS CS --+
                                    | Rf || Cf        |                     thamax_core          shared NMOS sink
                                    +----------------+
 ibias 5 uA --> thamax_bias --> nbias, ncas, pbias, pcas, vclamp to every block
```

The first cut is built at transistor level. At 100 mV it rectifies within its error limit at every corner. Full scale at slow_cold and the mismatch row are still open. The core's layout is drawn and checked (see doc/design_notes.rst), and the model and two of the three planted faults are not built yet (see the pending list below).

## Results

Every figure below comes from one run of `signoff run signoff/thamax.toml` (signoff 1.6c) on 2026-12-25, on the netlists and benches of this commit. All of them are on the schematic, with estimated wire loads. No layout is drawn yet, so rows that the specification asks of the extracted core are met on the schematic only.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| mean_error (A = 100 mV, 10 kHz) | within 2 % | -0.486 % | -0.574 % | -0.552 % | met on the schematic |
| lobe_balance | within 1 % | 0.021 % | 0.060 % | 0.014 % | met on the schematic |
| path_offset (sigma, 30 seeds) | at most 1.5 mV | 6.70 mV | 160 mV | | pending |
| splitter_balance | within 0.5 % | 0.008 % | 0.025 % | 0.005 % | met |
| splitter_dm_phase | at least 50 deg | 59.3 deg | 61.3 deg | 56.2 deg | met |
| splitter_cm_phase | at least 50 deg | 58.5 deg | 58.4 deg | 54.4 deg | met |
| follower_a_win_phase | at least 50 deg | 61.0 deg | 63.5 deg | 56.0 deg | met on the schematic |
| follower_b_win_phase | at least 50 deg | 61.0 deg | 63.5 deg | 56.0 deg | met on the schematic |
| follower_a_cross_phase | at least 50 deg | 61.8 deg | 65.6 deg | 57.1 deg | met on the schematic |
| follower_b_cross_phase | at least 50 deg | 61.8 deg | 65.6 deg | 57.1 deg | met on the schematic |
| startup | at most 100 us | 21.1 us | 36.1 us | 18.6 us | met |
| startup_vcm_late (the project's own row) | at most 100 us | 21.1 us | 31.1 us | 18.6 us | met |
| supply_power | at most 240 uW | 160.8 uW | | | met |
| function_typical (A = 300 mV) | within 2 % | -0.245 % | | | met |
| function_corners (A = 300 mV) | within 2 % | -0.245 % | -11.3 % | -0.411 % | pending |
| model_agreement | within 0.5 % | | | | pending, no model yet |
| small_signal_error (A = 10 mV, 1 kHz, stretch) | within 5 % | 0.207 % | | | met (stretch) |

Blank cells are corners that the row does not ask for. The follower loop rows are measured with a 3 kOhm stand-in for the splitter's output impedance (see the design notes). The plot below shows out against vcm + |x| at tt, from `make` (written by `thamax/plot.py`).

![rectify at tt](doc/rectify_tt.png)

## Open items

`signoff/pending` holds every row that is not met and every part that is not built, each with its reason. In short: the path offset is far from its 1.5 mV because the core's mirror is small (the headroom at the lowest supply forced short, narrow PMOS) and because the splitter's CMFB runs out of range at slow_cold under mismatch; full scale at slow_cold is lost to the same headroom. The model, the core's layout, the three planted faults, the datasheet and the corner crossings outside CI come next.

## Setting up and running

Two commands do everything on a fresh machine of this project's kind:

```
make          # the rectify bench at tt, its figures printed, and build/rectify_tt.png
make test     # signoff run on every configuration in signoff/, then the measurement tests (pytest)
```

Both create a Python venv in `.venv` with numpy, scipy, pytest and matplotlib from PyPI. They need ngspice, the sky130A PDK under `$PDK_ROOT`, and the `signoff` command, which the project needs for sign-off and does not ship. Only a last line of SIGNOFF PASS from `signoff run` is signed off. Today the run ends with SIGNOFF OPEN, because every miss stands in the pending list. CI runs `bash .ci/run`, which installs the Debian packages it uses and then calls `make test`.

While designing, one bench at one corner is run with `signoff sim signoff/thamax.toml BENCH --corner tt`.

## Ports

| pin | kind | level | note |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | |
| vss | ground | 0 V | |
| in | input | vcm + x, x up to 300 mV peak, 10 kHz | from a 10 kOhm source |
| vcm | input | 1.0 V | reference arm and CMFB reference |
| ibias | input | 5 uA into the pin | sunk by the bias diode |
| out | output | vcm to vcm + 0.3 V | into 10 pF |

## Files

| path | contents |
|---|---|
| spice/thamax_bias.sp | bias distribution from the 5 uA, with wide-swing cascode gates and the clamp reference line |
| spice/thamax_splitter_ota.sp | fully differential folded-cascode OTA with NMOS common-source outputs, Miller compensation and CT-CMFB |
| spice/thamax_splitter_res.sp | Rin, Rref, the two Rf and their Cf, all res_xhigh_po and MIM |
| spice/thamax_splitter.sp | the splitter, OTA and network with the CMFB tie |
| spice/thamax_core.sp | the follower and the core: two followers, their current-steering clamps, the shared sink and dummies |
| spice/thamax.sp | the top level |
| layout/thamax_core.py | the core's layout in klayout.db, drawn from the sizes in spice/thamax_core.sp (`make layout`) |
| layout/render.py | the PNG of a GDS (`make layout-png` writes doc/thamax_core_layout.png) |
| tests/faults/ | the planted faults, as patches |
| benches/ | the sign-off decks (rectify, offset, splitter_loops, core_loops, startup) and `op_table.py`, which writes the operating-point table |
| thamax/measure.py | the rectify bench's figures from its waveforms |
| thamax/plot.py | the PNG of a rectify run |
| tests/ | pytest tests of the measurement, on cases written by `tests/cases/make_cases.py` |
| signoff/ | the configurations (thamax.toml for the whole circuit, thamax_core.toml for the drawn core), the locked limits and the pending list |
| doc/design_notes.rst | the operating-point table, sizing and design failures |
| doc/design_review.rst | the plan's review findings and what covers each |

## Benches

| bench | drives | prints |
|---|---|---|
| rectify | the whole circuit, vcm + amp sin(2 pi freq t) through 10 kOhm into 10 pF, 6 periods after a 10 us supply ramp | error_pct, lobe_mismatch_pct, split_mismatch_pct, power_uw, recovery_us (by `thamax/measure.py`) |
| offset | the whole circuit at x = +20 mV, then -20 mV | path_offset_mv, core_offset_mv, splitter_offset_mv |
| splitter_loops | OTA and network with the bias and the core as load, Tian probes at the outputs and at the CMFB tie | dm_pm_deg, cm_pm_deg |
| core_loops | three copies of bias and core, a winning, b winning and both at crossover (3:1, 1:1, 1:3) | win_a_pm_deg, win_b_pm_deg, cross_a_pm_deg, cross_b_pm_deg |
| startup | the whole circuit with a 10 us supply ramp at x = +50 mV, once with vcm and in present and once with both rising after vdd | vcm_first_us, vcm_late_us, settle_us |

error_pct is the mean of out - vcm over whole periods after two settling periods, against 2A/pi. The lobes are split at the input's zero crossings, and lobe_mismatch_pct is their difference over their mean. split_mismatch_pct compares the fundamentals of outp and outn. recovery_us is the mean time from each crossing of outp and outn until out tracks their maximum again within 1 % of A.
