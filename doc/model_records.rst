Model records
=============

Two records run the Verilog-A model with the committed cards of ``model/corners.sp``, and are too long for CI: ``make sweep`` (the amplitude sweep, with transistor points beside it) and ``make emg`` (a synthetic EMG burst record). Neither is part of ``make test``. The figures below come from one run of each target on the netlists, model and constants of this revision.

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

``make emg`` drives the model at tt with a synthetic surface-EMG record, through 10 kOhm into 10 pF (``benches/model_emg.sp``). The stimulus is Gaussian noise from numpy's default_rng with seed 7, band-limited to 20 to 450 Hz by a fourth-order Butterworth band-pass run forward and backward, at 100 us steps. It is shaped into four raised-cosine bursts of 0.25 s with 0.1 s quiet between them, over 1.6 s, and each burst is scaled so that its largest abs(x) is exactly its peak. ``thamax/emg.py`` writes the stimulus as a PWL source, runs the deck with a 5 us step, and compares the 20 ms trailing mean of out - vcm with the same mean of abs(x). A burst's figures are taken over its middle half, where the raised cosine is above half its peak, and a gap sample counts once its window holds no burst. The first millisecond, with the supply ramp, is left out.

.. image:: emg.png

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
     - 99.84 mV
     - -0.093 mV
     - -0.10 %
     - -0.22 %
   * - 0.45 s
     - 30 mV
     - 5.90 mV
     - -0.090 mV
     - -1.65 %
     - -2.92 %
   * - 0.80 s
     - 100 mV
     - 21.08 mV
     - -0.091 mV
     - -0.45 %
     - -0.82 %
   * - 1.15 s
     - 10 mV
     - 2.13 mV
     - -0.091 mV
     - -4.61 %
     - -10.85 %

Over all four bursts the mean error is -1.70 % and the largest -10.9 % of the ideal envelope. In the quiet gaps the output sits 0.082 mV below vcm throughout, which is the tt card's common offset (its offset_a of -0.074 mV plus its vcm_error of -0.008 mV). Inside every burst the error is the same -0.09 mV, so the envelope error of the model at tt is its common offset, and its share grows as the envelope falls. The run (``make emg`` with the constants of commit b9c8100) takes about 10 s.

What was not run
----------------

The EMG record was run on the model at tt only, and not on the transistors. The sweep's transistor points are single runs without mismatch samples.
