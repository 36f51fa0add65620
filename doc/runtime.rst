Run times
=========

Measured on 8-core machines with one ngspice thread a run; the first rows name the machine where it
changed. Every row of the models configuration simulates the extraction of the drawn core. At commit
928b54a it holds 572 transistors (one a finger) and 1412 wiring capacitors; at the half-current revision it
held 457 and 837, and 402 and 778 before.

.. list-table::
   :header-rows: 1

   * - Run
     - Time
     - How it was taken
   * - Whole CI (``.ci/run``) on a clean clone with an empty HOME, with the sleep-entry configuration: tests,
       GDS and abstract, the five sign-off configurations with their faults, pending list
     - 1761 s wall, 170.9 min of CPU (10089 s user, 165 s system), every configuration SIGNOFF PASS; 1797 s
       and 180.4 min (10676 s user, 151 s system) at commit 928b54a
     - ``/usr/bin/time -v bash .ci/run`` at commit 75f0f34 on an 8-core machine (Xeon at 2.0 GHz, one thread
       a core), with a copy of the shared folder beside the clone, nothing else running. This machine is
       slower than the one of the rows below: the ``largesignal`` bench at tt alone took 663.7 s of CPU here
       at commit 928b54a against 362.5 s there at 47f2f0d, a factor of 1.83, close to the 1.74 between the CI
       runs at 928b54a and fbbdab3. The budget of about 100 CPU-minutes is exceeded by 71% here; on 2 cores
       the run would need about 86 of CI's 120 minutes. The ``gerlna_sleep`` configuration adds about 1.8 CPU-minutes.
   * - ``largesignal`` bench at tt, alone
     - 11 min 6 s wall, 663.7 s of CPU (664 s user, 3 s system)
     - ``/usr/bin/time -v signoff sim signoff/gerlna.toml largesignal --corner tt`` at commit 928b54a, nothing
       else running, extracted
   * - Whole CI (``.ci/run``) on a clean clone with an empty HOME, with the gate-stress rows and the settled
       tone reads: tests, GDS and abstract, the four sign-off configurations with their faults, pending list
     - 1074 s wall, 103.9 min of CPU (6115 s user, 121 s system), every configuration SIGNOFF PASS; 1074 s and
       105.2 min (6196 s user, 117 s system) at commit b5abc1e
     - ``/usr/bin/time -v bash .ci/run`` at commit fbbdab3 on this 8-core machine, with a copy of the shared
       folder beside the clone, nothing else running. The budget of about 100 CPU-minutes is exceeded by about
       4%: by the sums of the runs' times the settled tone reads added about 14 and the gate-stress cases about
       11 CPU-minutes to the 78.1 of commit 3d48790. On 2 cores it would need about 55 of CI's 120 minutes.
   * - Whole CI (``.ci/run``) on a clean clone with an empty HOME, with the compression row and the abstract:
       tests, GDS and abstract, the four sign-off configurations with their faults, pending list
     - 764 s wall, 78.1 min of CPU (4582 s user, 106 s system), every configuration SIGNOFF PASS
     - ``/usr/bin/time -v bash .ci/run`` at commit 3d48790 on this 8-core machine, with a copy of the shared
       folder beside the clone, nothing else running. On 2 cores it would need about 40 of CI's 120 minutes.
   * - Whole ``signoff run signoff/gerlna.toml --release`` with ``off_late`` rising slowly, three faults
     - 45 min 58 s wall, 186.6 min of CPU (11022 s user, 172 s system), SIGNOFF PASS
     - ``/usr/bin/time -v make signoff RELEASE=1`` at commit b7d9ee0, with ``make characterise``, ``make plots``
       and the crossings' wake and enable benches sharing the machine (a load of 12 to 17 on 8 cores), so the
       CPU time holds their contention
   * - ``signoff run signoff/gerlna_sleep.toml``: the ``sleepentry`` bench at one corner, codes 0, 15 and the
       held code
     - 2 min 46 s wall, 1.8 min of CPU (104 s user, 2 s system), SIGNOFF PASS
     - ``/usr/bin/time -v signoff run signoff/gerlna_sleep.toml`` at commit b7d9ee0, beside the release run
   * - ``make characterise`` at commit b7d9ee0
     - 1 h 34 min 6 s wall, 248.5 min of CPU (14830 s user, 81 s system)
     - ``/usr/bin/time -v make characterise``, with the release run, ``make plots``, the crossings' benches
       and a CI run sharing the machine for most of it
   * - ``make plots`` at commit b7d9ee0
     - 35 min 42 s wall, 30.2 min of CPU (1722 s user, 89 s system)
     - ``/usr/bin/time -v make plots``, with the release run and ``make characterise`` sharing the machine
   * - Whole ``signoff run signoff/gerlna.toml --release`` with the gate-stress rows and the settled tone
       reads, three faults
     - 27 min 43 s wall, 122.5 min of CPU (7206 s user, 141 s system), SIGNOFF PASS
     - ``/usr/bin/time -v make signoff RELEASE=1`` at commit b9c9155, with ``make characterise`` and ``make
       plots`` sharing the machine, so the CPU time holds their contention
   * - ``largesignal`` bench at tt and slow_cold with the settled tone reads
     - 362.5 s and 351.7 s of CPU
     - ``/usr/bin/time -v signoff sim signoff/gerlna.toml largesignal --corner CORNER`` on the tree of commit
       47f2f0d, run side by side with other benches, extracted
   * - ``make plots`` with the gate-stress cases in the wake bench
     - 18 min 36 s wall, 17.9 min of CPU (995 s user, 81 s system)
     - ``/usr/bin/time -v make plots`` at commit b9c9155, with the release run and ``make characterise``
       sharing the machine
   * - Whole ``signoff run signoff/gerlna.toml --release`` with the compression row, three faults
     - 13 min 42 s wall, 69.4 min of CPU (4062 s user, 102 s system), SIGNOFF PASS
     - ``/usr/bin/time -v make signoff RELEASE=1`` at commit a1a74d6, with ``make characterise`` sharing the
       machine
   * - ``make characterise`` with the settled tone reads and the gate-stress cases in the wake bench
     - 47 min 18 s wall, 178.5 min of CPU (10641 s user, 66 s system)
     - ``/usr/bin/time -v make characterise`` at commit d9a6715, with the wake and enable benches at the four
       crossings sharing the machine
   * - ``make characterise`` (six benches at four corners, the off-current and wake benches at four, the supply
       bench at tt, four runs at once)
     - 19 min 15 s wall, 59.2 min of CPU (3516 s user, 36 s system)
     - ``/usr/bin/time -v make characterise`` at commit a1a74d6, with the release run above sharing the machine
   * - ``largesignal`` bench at slow_hot, before and after the 1 dB search
     - 88.7 s and 142.7 s of CPU
     - ``/usr/bin/time -v signoff sim signoff/gerlna.toml largesignal --corner slow_hot -j 1`` on a copy of
       commit 08090d2 and at commit 9966028, run side by side, extracted
   * - Whole CI (``.ci/run``) on a clean clone with an empty HOME, power-down design: tests, GDS, the four
       sign-off configurations with their faults, pending list
     - 921 s wall, 92.6 min of CPU (5418 s user, 137 s system), every configuration SIGNOFF PASS
     - ``/usr/bin/time -v bash .ci/run`` at commit 819f555 on this 8-core machine, with a copy of the shared
       folder beside the clone, nothing else running
   * - The same at commit 192bd3f, before the wake transients' current tolerance
     - 910 s wall, 94.7 min of CPU (5548 s user, 130 s system), SIGNOFF FAIL: the ``wake`` bench stopped
       at slow_cold with a time step too small (design notes, three benches after the pin change)
     - ``/usr/bin/time -v bash .ci/run``, as above
   * - ``make plots``, power-down design with the wake plot
     - 9 min 56 s wall, 16.7 min of CPU (944 s user, 57 s system)
     - ``/usr/bin/time -v make plots`` at commit 50f1a81, ``-j 2``, nothing else running
   * - Whole ``signoff run signoff/gerlna.toml --release``, power-down design, three faults
     - 13 min 7 s wall, 92.4 min of CPU (5416 s user, 128 s system), SIGNOFF PASS
     - ``/usr/bin/time -v make signoff RELEASE=1`` at commit 75ca320, this machine, eight runs at once and
       nothing else running
   * - Whole ``signoff run signoff/gerlna.toml``, faults included, after the CPU-time changes
     - 45 min 57 s wall, 45.9 min of CPU (2663 s user, 93 s system), SIGNOFF PASS
     - ``/usr/bin/time -v signoff run signoff/gerlna.toml -j 1`` at commit 55ea7fc, this machine, beside the
       run below
   * - The same before them
     - 1 h 32 min 15 s wall, 92.3 min of CPU (5453 s user, 86 s system), SIGNOFF PASS
     - the same command on a copy of commit dd496c9, run side by side with the one above on a quiet machine
   * - Whole CI (``.ci/run``) on a clean clone with an empty HOME, half-current design
     - 1716 s wall, 179.6 min of CPU (10652 s user, 125 s system)
     - ``/usr/bin/time -v bash .ci/run`` at commit 2e5dacd, with a copy of the shared folder beside the clone,
       on a quiet machine
   * - Whole ``signoff run signoff/gerlna.toml --release``, half-current design
     - 39 min 26 s wall, 185 min of CPU (10970 s user, 118 s system)
     - ``/usr/bin/time -v make signoff RELEASE=1`` at commit 3d02396, with ``make yield`` and ``make plots``
       sharing the machine
   * - ``make yield`` and ``make plots``, half-current design
     - 53 min 25 s wall, 107 min of CPU, and 46 min 13 s wall, 63 min of CPU
     - ``/usr/bin/time -v make yield`` and ``make plots`` on clones at commit 3d02396, sharing the machine with
       the release run
   * - Whole CI (``.ci/run``) on a clean clone with an empty HOME: tests, GDS, the three sign-off
       configurations with their faults, pending list, 4.66 mA design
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

The half-current design tripled the CPU time of CI, from 55.5 to 179.6 minutes, which is over the budget of
about 100 CPU-minutes. On a 2-core machine the run would take about 90 minutes, inside CI's 120-minute limit
but with little to spare. The sum of each bench's run times in that CI run (one ngspice thread a run, 8 runs
at once on 8 cores) was:

======================  ====  ==========  ============
Bench                   Runs  Sum (min)   Longest (s)
======================  ====  ==========  ============
cancel                  80    57.5        82
job                     4     52.7        817
largesignal             4     19.5        299
model                   4     18.4        314
lna                     24    10.9        41
loop                    4     5.2         83
the rest                64    9.6         43
======================  ====  ==========  ============

A nominal ``cancel`` run at tt took 33 s of wall time on a quiet machine against 19 s for the 4.66 mA design
(``signoff sim signoff/gerlna.toml cancel --corner tt --samples 0`` at a59d757 and at 7ce82cb). Every operating
point of the trim search now needs ngspice's gmin stepping on the extraction (10 in that run against 7), and
the bench adds a second search at the non-typical corners and two operating points for the servo share.
Raising itl1 to 400 did not avoid the stepping and took the run to 43 s, so it was not kept. The function
bench at tt took 722 s of CPU against 637 s before. The changes of commits e8ee25d to 55ea7fc halved the
models configuration on this machine, from 92.3 to 45.9 CPU-minutes (below); the whole CI was not run again.

The two whole runs of ``signoff/gerlna.toml`` at dd496c9 and 55ea7fc in the table above (this machine, one run
at a time in each, side by side) give these sums. signoff writes a run's ``.cmd`` file before the run starts
and its log when it ends, so each run is timed from the later of its ``.cmd`` file and the previous run's log
to its own log. The sums add up to 92.2 and 45.9 minutes, against 92.3 and 45.9 CPU-minutes by
``/usr/bin/time``. "The rest" holds the deck benches, the two faults' builds and runs, and the extraction.

======================  ====  =================  =================  ================  ================
Bench                   Runs  dd496c9 sum (min)  55ea7fc sum (min)  dd496c9 longest   55ea7fc longest
======================  ====  =================  =================  ================  ================
cancel                  80    31.6               12.3               45.8 s            12.3 s
job                     4     26.7               16.0               430 s             256 s
largesignal             4     9.0                5.7                144 s             90 s
model                   4     8.7                1.4                142 s             26 s
lna                     24    7.2                2.8                28 s              12 s
loop                    4     2.4                2.4                40 s              38 s
the rest                71    6.6                5.4                23 s              18.5 s
======================  ====  =================  =================  ================  ================

The design notes ("CPU time of the models configuration") give the changes and the figures that moved.

In the release run of the power-down design at commit 75ca320, with eight runs at once, the benches took these
sums, read from the run folders as above. A run here takes 1.2 to 1.7 times the time that it takes alone,
so the sums lie above those of the one-at-a-time runs before: the power-down benches (wake, enable,
wakecancel and offcurrent) took 19.7 minutes of the 92.4. The faults' builds and runs and the extraction
are in the rest.

======================  ====  ==========  ============
Bench                   Runs  Sum (min)   Longest (s)
======================  ====  ==========  ============
job                     4     27.4        436
cancel                  80    15.4        18
largesignal             4     8.8         135
wake                    4     8.4         151
enable                  4     6.1         112
wakecancel              2     4.7         141
loop                    4     3.8         61
lna                     24    3.8         13
the rest                59    14.0        50
======================  ====  ==========  ============
