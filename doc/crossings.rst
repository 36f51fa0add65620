Crossings
=========

Before the corners count as closed, the shortest bench of each block was run once, outside CI, at the
crossings that the specification's ranges allow beyond the four locked corners. The corners are defined in
``signoff/crossings/crossings.toml`` and the runs are ``make crossings`` (``signoff sim`` of each bench at each
corner), on the extracted layout of the drawn core. No mismatch was drawn. The searches of the ``lna``,
``largesignal`` and ``cancel`` benches read each code by AC at 30 MHz, as in the sign-off; the power-down
benches hold the code on the pins.

Amplifier
---------

The power-down design at commit 5d1627c, each bench run by ``signoff sim signoff/crossings/crossings.toml
BENCH --corner CORNER`` (``make crossings``; the start-up, supply, large-signal and cancel runs of
fast_slow_passives and all of slow_cold_high ran with ``--out build/crossings/CORNER-BENCH``, three at a
time, after the serial run was stopped).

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
     - 16.46
     - 1.65
     - -16.4
     - 81.2
     - 79.6
     - 6.2
     - 2.74
     - 0.09
     - 28.6
   * - slow_fast_passives
     - ss, 1.14 V, 27 C, rppd and MIM low
     - 16.96
     - 1.32
     - -11.8
     - 76.8
     - 79.2
     - 7.6
     - 2.38
     - 0.03
     - 28.2
   * - fast_slow_passives
     - ff, 1.32 V, 27 C, rppd and MIM high
     - 18.72
     - 1.01
     - -16.9
     - 87.3
     - 73.5
     - 7.0
     - 3.08
     - 0.09
     - 39.4
   * - slow_cold_high
     - ss, 1.32 V, -20 C, rppd and MIM high
     - 19.08
     - 0.83
     - -17.3
     - 80.0
     - 72.2
     - 7.4
     - 2.68
     - 0.08
     - 33.7

Every row's limit holds at every crossing, so no case was added to the project's rows. The tightest figures
are the gain at fast_hot_low, 16.46 dB against 14 dB, and S11 at slow_fast_passives, -11.8 dB against -8 dB.
The rejection column is the cancellation bench at the code found at that crossing. The supply column is not
the supply row, which holds at tt only.

The half-current design before the power-down pin (commit a59d757) gave at the same crossings a least gain of
16.50 dB and a noise figure of 1.65 dB at fast_hot_low, S11 of -12.6 dB at slow_fast_passives and start-up
times of 10.3 to 16.6 us. The power-down design loses 0.8 dB of S11 at slow_fast_passives, through the series
switches in the inverter (design notes, power-down section), and starts in 6.2 to 7.6 us, because a power-up
now gets the wake pulse. The 4.66 mA design at commit 0d9fb61 gave a gain of 15.16 dB and a noise figure of
2.22 dB at fast_hot_low, and S11 of -10.2 dB at slow_fast_passives.

Power-down and wake
-------------------

The ``offcurrent``, ``wake`` and ``enable`` benches at commit 50f1a81, run as above with ``--out
build/check/CORNER-BENCH``. The wake columns are the latest of the four states from a long sleep, X when the
pulse ends and the gain step at 30 MHz right after the wake time. The last column is the latest wake after en
low for 50 ns or 300 ns and after the 20 us and 100 us supply ramps with en tied high.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Off current (uA)
     - iref with en low (nA)
     - Wake (us)
     - X at the pulse's end (mV)
     - Gain after the wake (dB)
     - Short lows and ramps (us)
   * - fast_hot_low
     - 1.28
     - 3.9
     - 6.64
     - 0.66
     - 0.08
     - 6.49
   * - slow_fast_passives
     - 0.006
     - 0.003
     - 7.51
     - 2.00
     - 0.12
     - 6.48
   * - fast_slow_passives
     - 0.16
     - 0.43
     - 7.36
     - 0.46
     - 0.07
     - 9.40
   * - slow_cold_high
     - 0.002
     - 0.0006
     - 7.37
     - 0.60
     - 0.02
     - 9.42

The off current at fast_hot_low, 1.28 uA, lies above the 1 uA that holds at the four locked corners and
inside the 5 uA that the specification sets for ff at 85 C, where the leakage of the wide devices rises.
Every other figure is inside its row's limit.

At commit 5d1627c the ``enable`` bench at slow_cold_high stopped with a time step too small as the wake pulse
ended, and so did the ``wake`` bench there once the chip reference had a 1 pF on its diode. The wake
transients now run with a current tolerance of 10 pA (design notes, three benches after the pin change), and
every run above went through.

Gate stress
-----------

The ``wake``, ``enable`` and ``sleepentry`` benches at commit b7d9ee0, with ``off_late`` rising slowly going
to sleep, run by ``signoff sim signoff/crossings/crossings.toml BENCH --corner CORNER``. The columns are the
largest gate-to-source or gate-to-drain voltage of any transistor of the macro through the wakes of the
``wake`` bench, through the short lows and power-ups of the ``enable`` bench and as ``en`` falls on the
settled macro at codes 0, 15 and the held code (``sleepentry``), against the kit's 1.65 V, then the latest
wakes of the first two.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Wakes (V)
     - Short lows and power-ups (V)
     - Sleep entry (V)
     - Wake (us)
     - Short lows and ramps (us)
   * - fast_hot_low
     - 1.316
     - 1.315
     - 1.211
     - 6.25
     - 5.80
   * - slow_fast_passives
     - 1.320
     - 1.320
     - 1.212
     - 7.41
     - 6.41
   * - fast_slow_passives
     - 1.559
     - 1.525
     - 1.405
     - 6.99
     - 9.32
   * - slow_cold_high
     - 1.606
     - 1.526
     - 1.407
     - 7.38
     - 9.51

Every figure lies inside the rating. The largest, 1.606 V at slow_cold_high, is the servo tail's gate pbias
against the tail as ``en`` rises from the wake row's start with every net at vdd, as at the locked corners.
Through the short lows the largest is the long NMOS of ``off_late``'s pull-down, whose gate is on vdd, as
``off_late`` dips about 0.2 V below vss when the pulse ends; the schematic holds it within 1 mV there. The
``gerlna_sleep`` configuration holds the sleep entry at slow_cold_high in CI (design notes, gate stress going
to sleep).

At slow_fast_passives the ``wake`` bench now runs through. At commit b9c9155 it stopped in its wake from the
sleep's operating point at code 6 with a time step too small at 6.49 us, naming the chip reference's diode,
just as the detector node crossed its inverter's threshold to end the pulse. That deck ran through with 5 pF
on the reference diode, with 2 pF on iref, or with iref from an ideal 20 uA source, and its cause was not
found (design notes, gate stress at a wake).
