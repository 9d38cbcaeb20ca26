Corner crossings
================

Besides the five corners of sign-off, the supply, temperature and process ranges allow seven crossings.
``make crossings`` runs each block's shortest bench and the ac bench of the whole amplifier at codes 0
and 15 once at each of them, with no mismatch, and leaves each corner's figures in
``build/crossings/CORNER.log``. It is not part of CI. The passives are set against the PMOS, the
device type of the pseudo-resistor: high with a fast PMOS, low with a slow one. The whole amplifier
runs with the extracted core.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - Passives
   * - fs_low_hot
     - fs
     - 1.62
     - 70
     - high
   * - sf_cold
     - sf
     - 1.62
     - 0
     - low
   * - fs_cold
     - fs
     - 1.62
     - 0
     - high
   * - sf_hot
     - sf
     - 1.62
     - 70
     - low
   * - ff_low_hot
     - ff
     - 1.62
     - 70
     - high
   * - ff_cold
     - ff
     - 1.98
     - 0
     - high
   * - ss_high_hot
     - ss
     - 1.98
     - 70
     - low

Whole amplifier
---------------

Every crossing meets the rows that the ac bench carries. The gain is the largest value of the
response, a few hertz above the high-pass corner at code 0 and in the kilohertz range at code 15
(1.6 to 2.5 kHz at the five corners of the specification).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain, code 0 / 15 (dB)
     - High-pass corner, code 0 (Hz)
     - High-pass corner, code 15 (Hz)
     - Low-pass corner, code 15 (kHz)
   * - fs_low_hot
     - 20.17 / 20.30
     - 0.48
     - 102.8
     - 46.0
   * - sf_cold
     - 20.30 / 20.40
     - 0.26
     - 113.0
     - 61.9
   * - fs_cold
     - 20.21 / 20.27
     - 0.23
     - 100.7
     - 54.1
   * - sf_hot
     - 20.29 / 20.39
     - 0.49
     - 112.6
     - 51.7
   * - ff_low_hot
     - 20.19 / 20.28
     - 0.40
     - 91.4
     - 47.2
   * - ff_cold
     - 20.21 / 20.26
     - 0.23
     - 102.2
     - 58.0
   * - ss_high_hot
     - 20.27 / 20.38
     - 0.53
     - 121.6
     - 51.5

THD of a 30 mV peak at 10 Hz, code 0, is 0.070% at sf_cold (thd bench, run by hand with the crossings
configuration). For a 60 mV peak it is 6.6% there, where the output swings 600 mV at 1.62 V. That case
has no row, since the stretch row for 60 mV stands at the typical corner.

Pseudo-resistor
---------------

``pr_block`` sweeps the voltage across one pseudo-resistor to plus and minus 300 mV with one end at
vref. The corners assume C2 alone. The ratios are the large-signal conductance at 300 mV over the
small-signal one, after the chain's leakage current at zero volts is taken out. The headroom is the
least voltage over the sweep across the segment tail and the code sink of the segment at the swinging
end.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Corner, code 0 / 15 (Hz)
     - Tuning ratio
     - Ratio at +300 / -300 mV, code 0
     - Tail headroom, code 0 / 15 (V)
     - Sink headroom, code 0 / 15 (V)
   * - fs_low_hot
     - 0.46 / 100.1
     - 216
     - 1.35 / 0.98
     - 0.41 / 0.42
     - 0.44 / 0.17
   * - sf_cold
     - 0.25 / 101.6
     - 411
     - 1.35 / 1.02
     - 0.055 / 0.066
     - 0.021 / 0.004
   * - fs_cold
     - 0.25 / 110.2
     - 441
     - 1.30 / 1.19
     - 0.30 / 0.30
     - 0.27 / 0.061
   * - sf_hot
     - 0.42 / 100.9
     - 243
     - 1.05 / 1.02
     - 0.15 / 0.17
     - 0.14 / 0.023
   * - ff_low_hot
     - 0.42 / 98.8
     - 234
     - 1.09 / 1.02
     - 0.36 / 0.38
     - 0.38 / 0.12
   * - ff_cold
     - 0.26 / 113.3
     - 438
     - 1.29 / 1.21
     - 0.40 / 0.40
     - 0.35 / 0.12
   * - ss_high_hot
     - 0.44 / 106.4
     - 241
     - 1.06 / 1.02
     - 0.34 / 0.36
     - 0.34 / 0.092

The plan's budgets of 0.1 V on every bias source and of 1.3 on the large-signal ratio are missed at
sf_cold, and the ratio also at fs_low_hot. Both stand in the pending list (pr_headroom,
pr_large_signal), and the design notes give the cause.

Other blocks
------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - OTA gain (dB), unity-gain frequency (MHz), gm (uS)
     - Bias outputs ib_tail / ib_casc / iunit / ifix (nA)
     - Bias headroom (V)
     - DAC code 0 (nA), code 15 / code 0
     - S1 on-resistance (kOhm)
   * - fs_low_hot
     - 66.1, 0.85, 11.2
     - 249 / 264 / 21.4 / 38.7
     - 1.02
     - 10.03, 15.99
     - 178
   * - sf_cold
     - 69.7, 1.06, 14.4
     - 251 / 254 / 20.1 / 41.6
     - 0.128
     - 10.02, 16.00
     - 65
   * - fs_cold
     - 67.7, 0.99, 13.2
     - 249 / 247 / 20.0 / 38.4
     - 0.69
     - 10.02, 16.00
     - 401
   * - sf_hot
     - 68.1, 0.90, 12.0
     - 251 / 254 / 20.1 / 41.3
     - 0.51
     - 10.07, 15.92
     - 57
   * - ff_low_hot
     - 66.5, 0.86, 11.5
     - 251 / 256 / 20.6 / 40.8
     - 0.97
     - 10.05, 15.96
     - 62
   * - ff_cold
     - 69.7, 1.04, 13.9
     - 251 / 253 / 20.4 / 40.9
     - 0.96
     - 10.03, 16.00
     - 22
   * - ss_high_hot
     - 69.5, 0.90, 12.1
     - 250 / 250 / 19.9 / 39.3
     - 0.94
     - 10.05, 15.98
     - 42

The sourced bias outputs read up to 5.7% high at fs_low_hot (ib_casc), where the low-threshold PMOS
diode of the bias block runs short of saturation. No row depends on that figure beyond what the
amplifier's own rows show. The bias block keeps 0.128 V of headroom at sf_cold, the least of all
crossings. S1's on-resistance of 401 kOhm at fs_cold still shorts C2 in well under a microsecond.
