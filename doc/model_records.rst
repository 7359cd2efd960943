Model records
=============

Three records run the Verilog-A model with the committed cards of ``model/corners.sp``, and are too long for CI: ``make sweep`` (the amplitude sweep, with transistor points beside it), ``make emg`` (a synthetic EMG burst record) and ``make envelope-records`` (env's ripple and wake-up for the datasheet). None of them is part of ``make test``.

The envelope constants in the committed cards (env_cutoff, env_cutoff_fast, env_offset and step_env) are fitted on the envelope cell by ``make model-fit`` (on the netlists of commit 6a162ad, which commits them), and the env figures below come from those cards. Every record is of the nominal die with every code at 0, so it is untrimmed.

Amplitude sweep
---------------

``make sweep`` runs the model in ``benches/model_rectify.sp`` at ten amplitudes from 10 to 300 mV (10, 14, 20, 30, 50, 70, 100, 140, 200 and 300 mV), at 1 and 10 kHz and at each of the four corners. Beside it, ``signoff sim -j 2 signoff/thamax.toml rectify`` runs the transistors in ``benches/rectify.sp`` at 10, 100 and 300 mV, at both frequencies and every corner (24 runs, the splitter and the bias as schematics and the core extracted). Both sides write the same ``rectify.dat`` and are measured by ``thamax/measure.py``, so error_pct means the same thing on both. ``thamax/sweep.py`` writes every point to ``build/sweep/sweep.csv``, and copies it to ``doc/sweep.csv``. A point whose run failed is kept there with its reason, and the target then fails.

.. image:: sweep.png

The gap is the model's error_pct less the transistors', in % of 2A/pi:

.. list-table::
   :header-rows: 1

   * - Corner
     - Frequency
     - 10 mV
     - 100 mV
     - 300 mV
   * - tt
     - 1 kHz
     - -0.218
     - +0.016
     - +0.021
   * - tt
     - 10 kHz
     - -0.370
     - -0.022
     - -0.026
   * - slow_cold
     - 1 kHz
     - -0.232
     - +0.021
     - +0.099
   * - slow_cold
     - 10 kHz
     - -0.405
     - -0.025
     - +0.039
   * - fast_hot
     - 1 kHz
     - -0.263
     - +0.026
     - +0.031
   * - fast_hot
     - 10 kHz
     - -0.478
     - -0.010
     - -0.011
   * - slow_passives_low
     - 1 kHz
     - -0.218
     - +0.017
     - +0.095
   * - slow_passives_low
     - 10 kHz
     - -0.369
     - -0.011
     - +0.053

At the agreement row's point (100 mV, 10 kHz) the gap stays within 0.026 % at every corner, and at 100 and 300 mV within 0.1 % at both frequencies. At 10 mV the model reads low at every corner, by 0.22 to 0.26 % at 1 kHz and 0.37 to 0.48 % at 10 kHz. In output volts that is 14 to 30 uV of mean. On the transistors error_pct at 10 mV runs from -9.8 % (slow_cold, 10 kHz) to +2.6 % (fast_hot, 1 kHz), set by the crossover loss at 10 kHz and by the common offset, which the model follows. The gap grows with frequency, which points at the crossover: at small amplitude the model loses a little more there than the transistors do.

The model's lobes agree within 0.009 % at every point, while the transistors read up to 0.18 % (slow_cold, 10 mV, 10 kHz). The model's two paths differ only by offset_a against offset_b, which are fitted within a microvolt of each other, so lobe_mismatch_pct is not a figure that the model reproduces.

``signoff sim`` exits non-zero on this run, because it holds every rectify row at every point it is given. mean_error and both function rows miss at 10 mV, and supply_power reads 241.8 uW at fast_hot and 300 mV, where its row does not apply. The target reports that exit status and judges each run by its own record instead. The run (``make sweep JOBS=8`` on commit b9c8100's netlists and constants) took 2 min 41 s on eight cores.

EMG record
----------

``make emg`` drives the model at tt with a synthetic surface-EMG record, through 10 kOhm into 10 pF (``benches/model_emg.sp``), with env_fast low so that env is the 10 Hz linear envelope. The stimulus is Gaussian noise from numpy's default_rng with seed 7, band-limited to 20 to 450 Hz by a fourth-order Butterworth band-pass run forward and backward, at 100 us steps. It is shaped into four raised-cosine bursts of 0.25 s with 0.1 s quiet between them, over 1.6 s, and each burst is scaled so that its largest abs(x) is exactly its peak. ``thamax/emg.py`` writes the stimulus as a PWL source and runs the deck with a 5 us step.

The record compares env - vcm with abs(x) through an ideal first-order low pass at exactly 10 Hz, started from rest, which is what motion-analysis software calls the linear envelope. It also keeps the earlier comparison of out, whose 20 ms trailing mean is set against the same mean of abs(x). A burst's figures are taken over its middle half, where the raised cosine is above half its peak, and a gap sample counts once its 20 ms window holds no burst. The first millisecond, with the supply ramp, is left out.

.. image:: emg.png

The table gives env against the ideal envelope (``make emg`` on the committed cards, 14 s on one core).

.. list-table::
   :header-rows: 1

   * - Burst start
     - Peak of x
     - Ideal envelope (mean)
     - Mean error
     - Mean error (share)
     - Largest error (share)
   * - 0.10 s
     - 300 mV
     - 96.15 mV
     - -0.375 mV
     - -0.44 %
     - -1.29 %
   * - 0.45 s
     - 30 mV
     - 5.70 mV
     - -0.208 mV
     - -3.97 %
     - -8.46 %
   * - 0.80 s
     - 100 mV
     - 20.29 mV
     - -0.235 mV
     - -1.21 %
     - -2.88 %
   * - 1.15 s
     - 10 mV
     - 2.05 mV
     - -0.204 mV
     - -10.8 %
     - -29.7 %

env follows the ideal envelope within a constant -0.20 to -0.24 mV in the three smaller bursts, which is out's common offset at tt (-0.094 mV in the same run) plus the buffer's offset b at code 0 (env_offset, -0.11 mV in the tt card). In the gaps env sits 0.198 mV below vcm on average. The 300 mV burst reads 0.17 mV more, because the card's cut-off (9.8 Hz) is 2 % below the ideal one and the envelope changes fastest there. The error's share grows as the envelope falls, so the 10 mV burst reads -10.8 % untrimmed. The trim search nulls c and b on each die to within 0.1 mV, which would leave that burst within about 5 %. The largest gap reading (-0.61 mV) is the start of the record, where out spends the supply ramp at vss and the 10 Hz filter takes tens of ms to forget it.

out's 20 ms mean reads -0.092 to -0.096 mV against the ideal mean in every burst, the tt card's common offset, as before.

Envelope records
----------------

``make envelope-records`` (``thamax/envelope_records.py``, ``benches/model_envelope.sp``) runs the model alone and writes ``doc/envelope_records.rst`` and ``doc/envelope_records.png`` for the datasheet. The ripple of env is its peak-to-peak value over the last two periods at A = 100 mV, at tt, in each mode. A 10 Hz mode run starts in the fast mode until the mean has settled and then holds the 10 Hz mode for eight of its time constants, so that only the settled ripple is read. The wake-up is the time from pd falling until env stays within 1 % of its final value (as a voltage against vss), at x = 0, after pd has held out at vss long enough to drain the filter. It is given at every corner, in both modes. The 10 Hz mode's ripple falls from 20.1 mV at 20 Hz to 42 uV at 10 kHz. The wake-up takes ln(100) time constants, 74.6 ms in the 10 Hz mode and 0.76 ms in the fast mode at tt, and 96.1 ms and 1.00 ms at slow_cold, whose resistors are high (35 s on one core).

.. image:: envelope_records.png

What was not run
----------------

The EMG record was run on the model at tt only, and not on the transistors. The sweep's transistor points are single runs without mismatch samples. The sweep reads env's mean error beside out's (columns error_pct and env_error_pct, fast mode) and fails any point whose record has no env. ``make sweep JOBS=8`` was rerun on commit 1f1e36a (the netlists and cards of e4c5678), with its reader mended so that it takes the env column of the transistor records. out's model lies within 0.03 % of 2A/pi of the transistors at 100 mV at every corner and frequency and within 0.5 % at 10 mV, and env's within 0.27 % at 100 mV and 1.1 % at 10 mV (fast_hot, 10 kHz). ``doc/sweep.csv`` holds every point, and the table above is of commit b9c8100.
