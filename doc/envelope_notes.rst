Envelope filter
===============

thamax_envelope takes out = vcm + |x| through a first-order passive section and a unity-gain buffer to the env pin. A passive section has a dc gain of exactly one, so the mean of env is the mean of out plus the buffer's own offset b, which has its own trim pair. The cell is ``spice/thamax_envelope.sp``. It holds the buffer and the resistor string as subcircuits of their own, so the loop bench can break the buffer's feedback.

Filter
------

The resistor is 100 segments of res_xhigh_po, each 0.35 um wide and 217 um long (1.6 MOhm, 7.4 kOhm/um at this width, where the kit's current-crowding term applies). R1 is one segment and R2 the other 99, with R1 on the out side. The capacitor is 20 MIM plates of 50 um x 50 um, ten on the met3 level and ten stacked over them on the met4 level (the kit's second MIM, cap_mim_m3_2), about 106 pF in all. Nominal cut-offs are 9.8 Hz and 927 Hz.

A T-switch of three PMOS is placed across R2, with its gates driven from env_fast through a local inverter. In the 10 Hz mode the two series devices are off and the third holds their middle node on env, so the device on the filter node sees only b across it. Every well of the switch is tied to env for the same reason, and each junction is given its area. The leakage of the device on the tap side lands on the R1/R2 tap, where 1 pA moves env by 1.6 uV, not 160 uV.

Buffer
------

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
     - two 14/20 um stacks of 1 um fingers
     - about 0.8 uA at tt; 20 um is the kit's longest bin
   * - trim tail
     - two 2/20 um stacks of the same fingers
     - 2/13 of the input tail by construction (see below)
   * - trim pair
     - 6.15/8 um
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
-------

From ``signoff sim signoff/thamax.toml env_alone``, ``env_loop`` (at every corner) and ``env_noise`` (at tt), on the schematic.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
     - slow_passives_low
   * - cut-off, 10 Hz mode
     - 9.80 Hz
     - 7.62 Hz
     - 13.01 Hz
     - 13.00 Hz
   * - cut-off, 1 kHz mode
     - 927 Hz
     - 699 Hz
     - 1244 Hz
     - 1163 Hz
   * - b at code 0, out = 1.1 V
     - -0.09 mV
     - -0.29 mV
     - 0.20 mV
     - -0.28 mV
   * - env shift from leakage, 10 Hz mode
     - 0.01 uV
     - -0.05 uV
     - 0.28 uV
     - -0.04 uV
   * - trim gain d(env)/d(envp - envn)
     - 0.147
     - 0.143
     - 0.151
     - 0.143
   * - loop margin at env = 1.3 V (1.0 V)
     - 66.2 deg (65.5)
     - 71.0 deg (70.4)
     - 61.9 deg (61.4)
     - 58.0 deg (57.5)
   * - unity-gain frequency at 1.3 V
     - 175 kHz
     - 186 kHz
     - 161 kHz
     - 220 kHz
   * - supply current
     - 2.57 uA
     - 2.41 uA
     - 2.70 uA
     - 2.37 uA
   * - current in power-down, bias lines up
     - 21 pA
     - 14 pA
     - 3.1 nA
     - 14 pA

With the trim DAC's mean step from the trim_dac bench (439, 491, 383 and 358 uV at the four corners), the trim's range at env is 4.08, 4.44, 3.65 and 3.23 mV, and its step 64.7, 70.4, 57.9 and 51.3 uV.

The noise of env from 1 Hz to 1 kHz in the 10 Hz mode is 9.3 uV rms at tt: 7.0 uV from the buffer and the resistor heads, and 6.2 uV from the resistor bodies.

The leakage estimate from the junctions was about 70 uV at 85 C. The simulated shift is under 1 uV, because BSIM4 gives the bootstrapped junctions almost no bias and the tap-side leakage sees only R1. The figure shows that no junction or channel of the switch sits across the 160 MOhm, not that silicon will read 1 uV.

Design failures
---------------

- The 1.25 uA/um density of nbias does not scale as W/L to long devices. A 6.67/12 um tail carried 1.5 uA, not 0.6 uA, and a 1/12 um trim tail beside it gave a trim gain of 0.107 instead of 0.15. Both tails are now stacks of identical 1 um fingers, so their ratio is set by the finger count.
- A trim pair at 0.13 of the input pair's gm cannot meet both trim rules. The range needs at least 0.133 at slow_passives_low, where the DAC's step is 358 uV, and the step allows at most 0.163 at slow_cold, where it is 491 uV. We use 2/13 (0.143 to 0.151 as simulated).
- With the mirror at 140/2 um the pair's drains sat 0.17 V apart and the pair's DIBL gave b = -0.8 mV. At 1.3 V and 1.62 V the input device was out of saturation and env sat 9 mV low. The mirror is now short and wide with cascodes, and the output device is at L = 0.18, where its VSG matches the mirror's.
- A fresh operating point at the slow corners put 1e200 V on the zero resistor, and a dc sweep's first point in signoff's compatibility mode fell into a state with env below vss. The deck takes nodesets from its first operating point, and the trim sweeps start from code 0.
- The pull-downs at W = 0.42 um stopped the slow corners' power-down analysis. At that width the ss model card has a negative pclm, which ngspice refuses once the device conducts. They are now 0.55 um wide, as the trim DAC's load is.
- The kit's res_xhigh_po body is a voltage-dependent expression that ngspice treats as noiseless, and only its heads make noise. env_noise adds the body's thermal noise from a linear twin of the filter, with R and C from the kit's own equations at the corner. The deck gives no figure unless the twin's cut-off is within 3 % of env's.

Open items
----------

- b's mismatch sigma is 0.67 mV over 29 of 30 seeds at tt (seed 1), where near 0.55 mV was the aim. The mirror's 280 um2 is its largest share. Doubling the mirror would bring it near 0.46 mV, but its gate capacitance would double too, and the loop margin has to be read again after that change.
- One seed of 30 (sample 10014) finds no first operating point. A false state of the poly string stops that run, so a mismatch row on env_alone would fail until it is solved.
