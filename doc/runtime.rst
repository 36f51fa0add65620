Run times
=========

Measured on this project's 8-core machine with one ngspice thread a run. Figures are wall-clock
times unless they say CPU.

.. list-table::
   :header-rows: 1

   * - Run
     - Time
     - How it was taken
   * - One trim search, operating-point mode (six captures of 0.8 us, each from its own operating point)
     - 22 s at tt, 23 s at slow_cold, almost all of it ngspice CPU
     - ``Amplifier`` and ``trim.trim`` from ``gerlna/bench.py``, commit 5242b84, schematic
   * - Function bench at one corner: the operating-point search, then 200 us of transient with the supply ramp, the search with 20 us waits and the tone
     - 2 min 44 s at slow_hot
     - ``benches/job.py`` by hand, same commit, schematic
   * - Whole ``signoff run signoff/gerlna.toml``, fault included
     - 8 min 46 s, 58 min of CPU
     - same commit, schematic
   * - Whole CI (``.ci/run``) on a clean clone with an empty HOME: install check, tests, sign-off with the fault, pending list
     - 548 s at commit 77a05a9, 514 s at commit 747e221
     - the time that ``.ci/run`` prints at its end

The cancellation row is the largest part: 80 searches of about 22 s each. Twenty samples a corner spread well
over the eight cores.
