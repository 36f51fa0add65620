Run times
=========

Measured on this project's 8-core machine with one ngspice thread a run. Every row of the models
configuration simulates the extraction of the drawn core, which holds 402 transistors (one a finger), 29
passives and 778 wiring capacitors, against 116 device lines in the schematic.

.. list-table::
   :header-rows: 1

   * - Run
     - Time
     - How it was taken
   * - Whole CI (``.ci/run``) on a clean clone with an empty HOME: tests, GDS, the three sign-off
       configurations with their faults, pending list
     - 587 s wall, 55.5 min of CPU (3260 s user, 69 s system); 523 s and 50 min at commit 92dc05d, 549 s
       and 52 min at commit 3ce9339, 535 s and 57 min at commit 74e65f6, before the model bench and the
       second circuit fault
     - ``/usr/bin/time bash .ci/run`` at commit 3fc99b4, with a copy of the shared folder beside the clone
   * - Whole ``signoff run signoff/gerlna.toml``, fault included
     - 8 min 18 s wall, 50 min of CPU
     - commit 0d9fb61, with ``make crossings`` sharing the machine
   * - The same with ``-j 2``
     - 25 min 31 s wall, 50.5 min of CPU (2974 s user, 56 s system)
     - ``/usr/bin/time signoff run signoff/gerlna.toml -j 2`` at commit 8a56dcf, with other runs sharing the
       machine
   * - Whole ``signoff run signoff/gerlna.toml --release``, the model bench and both circuit faults included
     - 10 min 24 s wall, 52.6 min of CPU (3097 s user, 59 s system)
     - ``/usr/bin/time make signoff RELEASE=1`` at commit 9f16e3b, with ``make yield`` sharing the machine
   * - ``model`` bench at one corner (two trims, two code sweeps, two sets of block figures, .noise)
     - 75 s of CPU at tt
     - ``signoff sim signoff/gerlna.toml model --corner tt``, commit 8a56dcf, extracted
   * - ``make yield`` (model bench at four corners and on three tt samples, cancel and biasmatch samples,
       40,000 model instances)
     - 13 min 7 s wall, 25 min of CPU (1462 s user, 49 s system), of which 3 min for the instances
     - ``/usr/bin/time make yield`` at commit 9f16e3b, with the sign-off run sharing the machine
   * - ``make plots``
     - 6 min 17 s wall, 11 min of CPU (633 s user, 30 s system)
     - ``/usr/bin/time make plots`` at commit d51efe8, ``-j 2``, with other runs sharing the machine
   * - ``signoff run`` of ``gerlna_core`` (DRC, LVS, extraction, one row, the layout fault) and of ``gerlna``
     - 18 s and 11 s wall
     - commit 9bcea93
   * - One trim search by AC at 30 MHz, with the rejection that follows (``cancel`` bench, nominal)
     - 8 s of CPU at tt
     - ``signoff sim signoff/gerlna.toml cancel --corner tt --samples 0``, commit 9133363, extracted
   * - ``lna`` bench at slow_hot with its 20 ``nf_mismatch`` samples (21 runs)
     - 174 s of CPU, 36 s wall
     - ``signoff sim signoff/gerlna.toml lna --corner slow_hot``, commit 9133363, extracted
   * - One trim search by transient captures (six captures of 0.8 us from the operating point)
     - about 140 s of CPU at tt, with other runs loading the machine
     - ``cancel`` bench with captures over 20 samples, 2968 s of CPU in all, commit 7bcc67f, extracted
   * - Function bench at one corner (operating-point search, then power-up, search with 20 us waits and the
       tone in one transient)
     - 932 s of CPU at tt with a 1 ns longest step (commit 7bcc67f); 299 s at slow_cold with 5 ns (commit
       9133363)
     - ``signoff sim signoff/gerlna.toml job``, extracted
   * - The same on the schematic, tt
     - 172 s with a 1 ns longest step, 55 s with 5 ns
     - ``benches/job.py`` by hand, commit e907de0

The function rows are the largest part of CI, four benches of about 5 CPU-minutes; the model bench adds
about 75 CPU-s a corner. On a 2-core machine the whole CI run would take about 28 minutes, inside CI's
120-minute limit.
