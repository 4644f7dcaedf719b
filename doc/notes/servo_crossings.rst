Servo loop and start-up at the crossings
========================================

servo_loop and servo_startup were run once, outside CI, at the 32 crossings of
benches/crossings.toml on the extracted core::

    signoff sim benches/crossings.toml servo_startup -j 2 --samples 0 --corner CROSSINGS
    signoff sim benches/crossings.toml servo_loop -j 2 --samples 0 --corner CROSSINGS

with CROSSINGS the comma-separated names of the crossings, as ``make crossings`` forms them.
servo_startup was also run on the schematic (``--schematic``), where the fs, 1.32 V, −40 °C crossing
had stopped before the bench's supply ramp was drawn in pieces. Phase margin, crossover and DC loop
gain are the lower of codes 1 and 8, and the pair's gm/Id is that of its side on m.

Every crossing starts up within 8.9 us (limit 20 us) and keeps at least 49.0 ° of phase margin
(limit 45 °). The phase margin is lowest at ff and −40 °C, where the crossover is highest. The
crossover and the DC loop gain are lowest at 1.08 V and 125 °C with low-resistance passives, most at
ss (37.1 kHz, 21.7 dB) and sf (46.5 kHz, 26.8 dB). There the gate needs 0.94 V and 0.89 V, which
leaves the servo's PMOS current source 0.14 V and 0.19 V of drain-source voltage, so the output
stage loses gain. The lock error at ss rises to 0.29 mV, about 1.1 % of G. The crossover row of the
sign-off (at least 50 kHz) is held at fast_hot only, where it is 59.8 kHz. Start-up at these two
crossings takes 5.8 to 7.6 us, so the low crossover does not slow it.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Start-up, extracted
     - Start-up, schematic
     - vg
     - Lock error
     - Phase margin
     - Crossover
     - DC loop gain
     - Pair gm/Id
   * - ff_1v08_125_bcs
     - 6.83 us
     - 4.47 us
     - 0.766 V
     - 0.125 mV
     - 75.4 °
     - 58.3 kHz
     - 37.6 dB
     - 20.4 /V
   * - ff_1v08_125_wcs
     - 6.76 us
     - 5.56 us
     - 0.679 V
     - 0.092 mV
     - 76.8 °
     - 63.6 kHz
     - 43.6 dB
     - 20.4 /V
   * - ff_1v08_m40_bcs
     - 5.98 us
     - 5.67 us
     - 0.621 V
     - 0.023 mV
     - 50.0 °
     - 254.8 kHz
     - 62.2 dB
     - 32.2 /V
   * - ff_1v08_m40_wcs
     - 6.44 us
     - 6.06 us
     - 0.586 V
     - 0.019 mV
     - 49.6 °
     - 292.3 kHz
     - 64.0 dB
     - 32.2 /V
   * - ff_1v32_125_bcs
     - 6.92 us
     - 4.41 us
     - 0.766 V
     - 0.112 mV
     - 74.8 °
     - 59.8 kHz
     - 39.9 dB
     - 20.5 /V
   * - ff_1v32_125_wcs
     - 6.75 us
     - 5.65 us
     - 0.679 V
     - 0.086 mV
     - 76.6 °
     - 64.7 kHz
     - 44.8 dB
     - 20.5 /V
   * - ff_1v32_m40_bcs
     - 5.93 us
     - 5.65 us
     - 0.621 V
     - 0.022 mV
     - 49.7 °
     - 257.6 kHz
     - 63.2 dB
     - 32.1 /V
   * - ff_1v32_m40_wcs
     - 6.38 us
     - 6.03 us
     - 0.586 V
     - 0.019 mV
     - 49.0 °
     - 296.2 kHz
     - 64.9 dB
     - 32.1 /V
   * - fs_1v08_125_bcs
     - 7.33 us
     - 6.02 us
     - 0.809 V
     - 0.106 mV
     - 76.3 °
     - 56.9 kHz
     - 38.1 dB
     - 20.3 /V
   * - fs_1v08_125_wcs
     - 7.27 us
     - 6.10 us
     - 0.720 V
     - 0.075 mV
     - 77.3 °
     - 62.8 kHz
     - 46.3 dB
     - 20.3 /V
   * - fs_1v08_m40_bcs
     - 6.24 us
     - 5.92 us
     - 0.660 V
     - 0.021 mV
     - 51.3 °
     - 249.0 kHz
     - 62.9 dB
     - 32.2 /V
   * - fs_1v08_m40_wcs
     - 6.70 us
     - 6.30 us
     - 0.624 V
     - 0.018 mV
     - 51.5 °
     - 284.9 kHz
     - 64.7 dB
     - 32.2 /V
   * - fs_1v32_125_bcs
     - 7.48 us
     - 6.26 us
     - 0.809 V
     - 0.089 mV
     - 74.9 °
     - 59.7 kHz
     - 43.8 dB
     - 20.4 /V
   * - fs_1v32_125_wcs
     - 7.26 us
     - 6.12 us
     - 0.720 V
     - 0.070 mV
     - 77.0 °
     - 64.2 kHz
     - 48.3 dB
     - 20.4 /V
   * - fs_1v32_m40_bcs
     - 6.19 us
     - 5.87 us
     - 0.660 V
     - 0.021 mV
     - 50.9 °
     - 252.6 kHz
     - 64.2 dB
     - 32.1 /V
   * - fs_1v32_m40_wcs
     - 6.63 us
     - 6.25 us
     - 0.624 V
     - 0.018 mV
     - 50.7 °
     - 290.1 kHz
     - 65.8 dB
     - 32.1 /V
   * - sf_1v08_125_bcs
     - 7.64 us
     - 6.26 us
     - 0.894 V
     - 0.193 mV
     - 82.8 °
     - 46.5 kHz
     - 26.8 dB
     - 20.4 /V
   * - sf_1v08_125_wcs
     - 8.25 us
     - 6.86 us
     - 0.804 V
     - 0.096 mV
     - 78.9 °
     - 59.9 kHz
     - 42.8 dB
     - 20.4 /V
   * - sf_1v08_m40_bcs
     - 6.70 us
     - 6.37 us
     - 0.739 V
     - 0.028 mV
     - 53.3 °
     - 239.5 kHz
     - 62.0 dB
     - 32.1 /V
   * - sf_1v08_m40_wcs
     - 7.16 us
     - 6.79 us
     - 0.701 V
     - 0.025 mV
     - 54.1 °
     - 273.2 kHz
     - 64.0 dB
     - 32.1 /V
   * - sf_1v32_125_bcs
     - 8.38 us
     - 7.17 us
     - 0.896 V
     - 0.089 mV
     - 75.7 °
     - 58.6 kHz
     - 47.0 dB
     - 20.4 /V
   * - sf_1v32_125_wcs
     - 8.27 us
     - 7.00 us
     - 0.804 V
     - 0.073 mV
     - 77.9 °
     - 62.7 kHz
     - 50.8 dB
     - 20.4 /V
   * - sf_1v32_m40_bcs
     - 6.61 us
     - 6.32 us
     - 0.739 V
     - 0.026 mV
     - 53.0 °
     - 242.8 kHz
     - 64.1 dB
     - 32.1 /V
   * - sf_1v32_m40_wcs
     - 7.07 us
     - 6.71 us
     - 0.701 V
     - 0.023 mV
     - 53.6 °
     - 277.6 kHz
     - 65.7 dB
     - 32.1 /V
   * - ss_1v08_125_bcs
     - 6.95 us
     - 5.82 us
     - 0.936 V
     - 0.287 mV
     - 87.8 °
     - 37.1 kHz
     - 21.7 dB
     - 20.2 /V
   * - ss_1v08_125_wcs
     - 8.66 us
     - 7.11 us
     - 0.846 V
     - 0.099 mV
     - 80.9 °
     - 55.5 kHz
     - 37.4 dB
     - 20.2 /V
   * - ss_1v08_m40_bcs
     - 7.01 us
     - 6.69 us
     - 0.778 V
     - 0.027 mV
     - 54.6 °
     - 233.6 kHz
     - 61.8 dB
     - 32.1 /V
   * - ss_1v08_m40_wcs
     - 7.45 us
     - 7.17 us
     - 0.740 V
     - 0.023 mV
     - 55.8 °
     - 266.1 kHz
     - 64.1 dB
     - 32.1 /V
   * - ss_1v32_125_bcs
     - 8.87 us
     - 7.60 us
     - 0.940 V
     - 0.080 mV
     - 76.2 °
     - 57.2 kHz
     - 48.1 dB
     - 20.3 /V
   * - ss_1v32_125_wcs
     - 8.80 us
     - 7.44 us
     - 0.846 V
     - 0.065 mV
     - 78.4 °
     - 61.3 kHz
     - 52.2 dB
     - 20.3 /V
   * - ss_1v32_m40_bcs
     - 6.88 us
     - 6.58 us
     - 0.778 V
     - 0.025 mV
     - 54.2 °
     - 237.8 kHz
     - 64.7 dB
     - 32.1 /V
   * - ss_1v32_m40_wcs
     - 7.39 us
     - 7.07 us
     - 0.740 V
     - 0.022 mV
     - 55.2 °
     - 271.5 kHz
     - 66.3 dB
     - 32.1 /V

At the sign-off corners the extracted core gives start-up in 7.56 us at tt, 7.45 us at slow_cold and
6.92 us at fast_hot, with the loop figures of the note on the servo loop's break.
