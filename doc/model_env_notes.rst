Model: envelope, fast mode and power-down
=========================================

The Verilog-A model (``model/thamax.va``) gains the envelope output env, the trim_env code, the env_fast pin and pd, in the pin order of the transistor top level. This note gives the equations, how their constants are fitted, and what is still open.

Equations
---------

Every CMOS pin is read as a smooth level between 0 and 1 about vdd/2, as the trim and hold pins already were. With ``fast`` the level of env_fast and ``off`` the level of pd:

.. code-block:: text

   fc      = env_cutoff + fast (env_cutoff_fast - env_cutoff)
   d f/dt  = 2 pi fc (V(out) - V(vcm) - f)
   env     = V(vcm) + f + env_offset + step_env code_env        (through r_out, into the load)

f is one internal node, the filter capacitor's voltage referred to vcm. The real filter is R into C with most of R shorted in the fast mode, so a mode change moves the section's rate and f carries over, as the capacitor's charge does. code_env is decoded from trim_env6..trim_env0 as trim_dm and trim_cm are (bit 6 is the sign, a positive code raises env).

pd asserts both holds, so both followers turn off and the sink takes the follower's node down to vss, where a stiff stop now holds it. out and env leave their drivers and are pulled to vss through r_off (1 MOhm), and the supply current is scaled by 1 - off. The filter keeps following out, so a long pd drains f towards vss - vcm through R. When pd falls, out comes back at the followers' own slew and env follows f with the mode's time constant. The stop on the follower's node does not act in normal operation (the tt card's error_pct at 100 mV, 10 kHz reads -0.7676 % with it and -0.7676 % without).

Fit
---

``benches/model_env.sp`` simulates thamax_envelope alone, with the real bias cell fed 5 uA, out on an ideal source at vcm + 0.1 V, envp and envn on vcm, pd low and pd_n high. It runs an operating point and an ac from out to env in the 10 Hz mode, then raises env_fast and does the same again. ``thamax/fit.py`` takes each cut-off as the -3 dB point against the gain at 10 mHz, and env_offset as env - out at the fast mode's operating point. The 10 Hz mode's env - out, which adds the filter node's leakage times R, is printed beside it as env_offset_slow_mV. It is not a constant of the model, because the agreement row is held in the fast mode. An offset beyond 20 mV in either mode fails the fit, since the block is then not at its operating point. The deck includes the bias and the envelope through the lines that ``transistor_deck`` replaces with the sign-off netlist (BIAS_INCLUDE and ENVELOPE_INCLUDE), so the cell comes from signoff once it is listed in [library] cells.

step_env is the trim search's env_step, as step_dm and step_cm are its dm_step and cm_step. The search does not yet return it, and the model bench stops with a message naming env_step until it does.

The cut-offs and step_env are ranked in model_constants, and env_offset is printed without a rank, as the other offsets are.

Agreement
---------

model_env_agreement is the model's env_error_pct less the transistors', at A = 100 mV, 10 kHz, env_fast high, both read by ``measure.rectify`` (mean of env - vcm over the last two periods, in % of 2A/pi). The model's env starts at vcm, so its run lasts twelve fast-mode time constants (``ENV_SETTLING``) longer than the transistor run. At 1 kHz that is 19 extra periods at 10 kHz, and a model run takes about a second. When a rectify record gives no env figures, the bench prints every other figure and then exits non-zero, naming the record.

State of this cut
-----------------

The envelope cell, the new top level, env in ``benches/rectify.sp``, env's figures in ``measure.rectify`` and env_step in the trim search did not exist in this clone. The committed cards were written by ``make model-fit`` in a scratch copy where a stand-in supplied each of them: an ideal envelope cell (1.6 MOhm plus 158.4 MOhm into 100 pF, an ideal switch, an ideal buffer with 0.2 mV of offset), a top level that places it, a rectify deck that records env with the capacitor precharged by ``.ic``, env figures over the last two periods, and an env_step of 63 uV. Their other ranked constants match the previous cards within 0.06 % (travel at tt) and their envelope constants are the stand-in's (9.95 Hz, 994 Hz, 0.2 mV, 63 uV). They must be refitted on the real cell with ``make model-fit``.

The model bench in that scratch copy at tt gave agreement_pct -0.023 %, largest_gap_pct 0.0004 %, model_env_error_pct -0.456 % and model_env_tracking_mV +0.198 mV. The stand-in's transistor run read env_error_pct -1.41 % and env_tracking_mV -0.42 mV, so env_agreement_pct read +0.95 % and the row missed. That transistor figure is not settled: in the 510 us rectify run env was still rising by about 0.5 mV over its last 100 us, because out sits at vss during the supply ramp and then overshoots, which pulls the filter far from its precharge in the fast mode (time constant 160 us). The transistor bench will need env precharged after start-up, or a longer run, before the row can be met.

In this clone itself ``signoff sim signoff/thamax.toml model --corner tt`` stops at the first transistor deck, ``benches/model_dc.sp``, whose instance has the new pins while ``spice/thamax.sp`` still has the old ones (the run reads "incomplete or empty netlist").

``benches/model_trim.sp`` records out - vcm alone. If the search's reading of b = env - out needs a column of its own, the model deck must write it too. The pins that the search does not drive are held by ``model.idle_pins`` (codes 0, holds and pd low, env_fast high), so the search can take over any of them without a clash.

The envelope cell's first cut (uncommitted in the envelope work, read near the end of this step) was tried once in ``benches/model_env.sp`` at tt, with the bias cell and the kit from the scratch run's sign-off netlist. Its operating point failed (ibias reads nan, and gmin stepping, source stepping and the transient op all fail), and adding ``optran 0 0 0 10n 20u 0`` before the op did not help, so that change was not kept. The deck must reach an operating point with the real cell before ``make model-fit`` can be rerun on it.
