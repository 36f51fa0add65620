Crossings
=========

Before the corners count as closed, the shortest bench of each block was run once, outside CI, at the
crossings that the specification's ranges allow beyond the four locked corners. The corners are defined in
``signoff/crossings/crossings.toml`` and the runs are ``make crossings`` (``signoff sim`` of each bench at each
corner), on the extracted layout of the drawn core, at commit 0d9fb61. No mismatch was drawn. The searches of
the ``lna``, ``largesignal`` and ``cancel`` benches read each code by AC at 30 MHz, as in the sign-off.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - Gain min (dB)
     - NF max (dB)
     - S11 max (dB)
     - Loop PM (deg)
     - Servo PM (deg)
     - Start-up (us)
     - Supply (mA)
     - 20 mV gain change (dB)
     - Rejection (dB)
   * - fast_hot_low
     - ff, 1.14 V, 85 C, rppd and MIM low
     - 15.16
     - 2.22
     - -14.9
     - 77.5
     - 80.8
     - 10.7
     - 4.73
     - 0.19
     - 49.0
   * - slow_fast_passives
     - ss, 1.14 V, 27 C, rppd and MIM low
     - 15.84
     - 1.79
     - -10.2
     - 74.1
     - 80.3
     - 11.4
     - 4.33
     - 0.13
     - 32.6
   * - fast_slow_passives
     - ff, 1.32 V, 27 C, rppd and MIM high
     - 18.10
     - 1.32
     - -20.6
     - 84.7
     - 74.6
     - 14.8
     - 5.17
     - 0.23
     - 29.5
   * - slow_cold_high
     - ss, 1.32 V, -20 C, rppd and MIM high
     - 18.30
     - 1.13
     - -16.2
     - 78.3
     - 73.7
     - 14.9
     - 4.75
     - 0.22
     - 30.3

Every row's limit holds at every crossing, so no case was added to the project's rows. The tightest figures
are the gain at fast_hot_low, 15.16 dB against 14 dB, and the noise figure there, 2.22 dB against 3.0 dB,
where the production-trim code held from 27 C sits one code off the hot null. The rejection column is the
cancellation bench at the code found at that crossing.

The same runs on the schematic at commit b2444ee, before the noise repairs and the layout, gave a noise figure
of 2.77 dB at fast_hot_low and rejections of 25.0 to 38.5 dB.
