Crossings
=========

Before the corners count as closed, the shortest bench of each block was run once, outside CI, at the
crossings that the specification's ranges allow beyond the four locked corners. The corners are defined in
``signoff/crossings/crossings.toml`` and the runs are ``make crossings`` (``signoff sim`` of each bench at each
corner), on the extracted layout of the drawn core. The table is the half-current design at commit a59d757, each
bench run by ``signoff sim signoff/crossings/crossings.toml BENCH --corner CORNER --samples 0``. No mismatch was
drawn. The searches of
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
     - 16.50
     - 1.65
     - -16.9
     - 82.4
     - 79.8
     - 10.3
     - 2.74
     - 0.09
     - 28.1
   * - slow_fast_passives
     - ss, 1.14 V, 27 C, rppd and MIM low
     - 17.01
     - 1.32
     - -12.6
     - 77.9
     - 79.5
     - 11.2
     - 2.39
     - 0.03
     - 27.7
   * - fast_slow_passives
     - ff, 1.32 V, 27 C, rppd and MIM high
     - 18.77
     - 1.01
     - -16.4
     - 88.8
     - 74.1
     - 14.5
     - 3.09
     - 0.09
     - 37.2
   * - slow_cold_high
     - ss, 1.32 V, -20 C, rppd and MIM high
     - 19.13
     - 0.83
     - -18.0
     - 81.3
     - 72.9
     - 16.6
     - 2.68
     - 0.09
     - 32.8

Every row's limit holds at every crossing, so no case was added to the project's rows. The tightest figures
are the gain at fast_hot_low, 16.50 dB against 14 dB, and the noise figure there, 1.65 dB against 3.0 dB. The
rejection column is the cancellation bench at the code found at that crossing.

The 4.66 mA design at commit 0d9fb61 gave, at the same crossings, a gain of 15.16 dB and a noise figure of
2.22 dB at fast_hot_low, and S11 of -10.2 dB at slow_fast_passives.
