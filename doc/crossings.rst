Crossings
=========

Before the corners count as closed, the shortest bench of each block was run once, outside CI, at the
crossings that the specification's ranges allow beyond the four locked corners. The corners are defined in
``signoff/crossings/crossings.toml`` and the runs are ``make crossings`` (``signoff sim`` of each bench at each
corner), on the schematic, at commit b2444ee. No mismatch was drawn.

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
     - 15.56
     - 2.77
     - -17.4
     - 92.4
     - 83.6
     - 11.4
     - 4.74
     - 0.24
     - 38.5
   * - slow_fast_passives
     - ss, 1.14 V, 27 C, rppd and MIM low
     - 16.17
     - 2.27
     - -12.6
     - 86.2
     - 83.3
     - 12.3
     - 4.29
     - 0.17
     - 27.2
   * - fast_slow_passives
     - ff, 1.32 V, 27 C, rppd and MIM high
     - 18.42
     - 1.81
     - -18.2
     - 101.5
     - 77.6
     - 14.3
     - 5.22
     - 0.29
     - 25.6
   * - slow_cold_high
     - ss, 1.32 V, -20 C, rppd and MIM high
     - 18.66
     - 1.56
     - -18.7
     - 94.1
     - 76.8
     - 16.0
     - 4.75
     - 0.28
     - 25.0

Every row's limit holds at every crossing, so no case was added to the project's rows. The tightest is the
noise figure at fast_hot_low, 2.77 dB against 3.0 dB, where the production-trim code held from 27 C sits one
code off the hot null. The rejection column is the cancellation bench at the code found at that crossing.
