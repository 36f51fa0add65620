Design review
=============

The plan was reviewed before each of three stages of design work, by reviewers who
had no part in it. They worked cases by hand with the kit's figures and simulated
nothing. Each case below that held against the plan was fixed in the
plan or in the circuit, and no limit was eased. The last column names the row,
bench or test that now covers it. Rows are the locked rows of
``signoff/gerlna.limits.toml``; benches are under ``benches/``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case in the first plan
     - Severity
     - Fix
     - Covered by
   * - 1
     - Gain at slow_hot and 100 MHz fell to 12.4 to 13.8 dB once gmb3, gds2,
       the Mb2 output conductance and its drain capacitance were counted.
     - high
     - Full output conductance budgeted, Rf raised, M2 cascoded (the
       simulated gds2 alone was 4 mS, so the gds2 target could not be met by
       length), long-L Mb2 with an AC-grounded gate.
     - ``gain`` row at every corner; the ``outg`` bench prints gm3 and the
       total conductance at out, measured through the core's pins.
   * - 2
     - I(M3) was the small difference of two 2 mA mirrors, so mirror mismatch
       reached the cancelling ratio about eight times over.
     - high
     - A servo sets the output level to the source of an M3 replica, which
       fixes I(M3); the DAC acts on I(M2) alone.
     - ``cancellation`` row (20 samples a corner); ``biasmatch`` bench over
       mismatch samples; ``servo_stability`` row.
   * - 3
     - The trim range and step could not both hold: a slow_hot instance landed
       at code 15 with 19.3 dB of rejection.
     - high
     - DAC law I(M2) = I0 (3 + code)/11, wide enough for the cold corner, with
       steps of A of about 7% at most where nulls fall; the procedure flags a
       part whose codes 0 and 15 give the same sign.
     - ``cancel`` bench fails an instance with no null in range;
       ``tests/test_trim.py`` runs the search on synthetic A(code) laws.
   * - 4
     - Mb2's gate took vbp2 unfiltered, so the bias chain noise reached out
       multiplied by the mirror ratio squared.
     - high
     - Mb2's gate is low-pass filtered (rhigh and cap_cmim to vdd).
     - ``nf`` row.
   * - 5
     - NF was budgeted at 30 MHz only; at 10 MHz the Rb2 noise and flicker
       broke 3.0 dB at slow_hot.
     - high
     - NF is taken over 10 to 100 MHz everywhere; large Cc2 and Rb2.
     - ``nf`` row over 10 to 100 MHz; ``nf_1mhz`` stretch row printed.
   * - 6
     - With the input open the matching loop had two poles and a loop gain of
       10 to 20, so a phase margin near 25 to 31 degrees.
     - high
     - Cf across Rf; loop gain by double injection at fb.
     - ``stability`` row (``loop`` bench, Tian's method); its step response
       with the input open.
   * - 7
     - The noise model left out Mb2, its filter, Rb2 and the output
       conductance, which is worth 0.2 to 0.4 dB.
     - high
     - The model carries each term, with coefficients from block simulations of the extracted core at the
       same corner and code (``gerlna/model.py``, ``model`` bench).
     - ``model_agreement`` row at every corner on the extraction; ``tests/test_model.py`` (equation (9) by
       hand, the residual in both signs, refused parameters).
   * - 8
     - No bench checked the code found in a transient, and a search that
       waited too little after a code change was never exercised.
     - medium
     - Waits of 20 us (10 us proved short at slow_hot and slow_cold, see the
       design notes); the function bench prints its gain only when
       its code agrees with the operating-point search within one step and
       the flag is clear.
     - ``function_typical`` and ``function`` rows (``job`` bench).
   * - 9
     - CPU time was low by a factor of two to four, and a reset between steps
       could draw a new mismatch instance.
     - medium
     - 30 MHz sources off while settling, codes set by alter on the trim
       sources, the time of one search recorded.
     - CI run time recorded in ``doc/runtime.rst``; ``tests/test_ngspice.py``
       shows that one session keeps its mismatch across alter.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A tester cable adds about 10 ns, 108 degrees at 30 MHz, which inverts
       every sign of the search; the part is reported at code 0 with the flag
       clear and about 9 dB of rejection.
     - high
     - The in-phase reference is the response at code 0 minus that at code
       15, both already measured for the flag, so the injected current's own
       phase no longer matters.
     - ``tests/test_trim.py`` runs the search with delays from zero to one
       full period.
   * - S2
     - One servo-driven Mb2 needs a loop gain near 150; with a 100 kHz unity
       gain its filter can't slew at power-up or after a code step in time.
     - high
     - Mb2 is split: the main device mirrors a current that tracks the DAC
       through a fast filter, and the servo drives only a small parallel PMOS.
     - ``startup`` row at every corner; ``servo_stability`` row; ``job``
       bench with the real 10 us waits.
   * - S3
     - The input had no DC block, so a ground-referenced electrode pulls X to
       0.09 V and turns the matching stage off.
     - high
     - An external 1 nF series capacitor between the electrode and ``in`` is
       part of the application and of every bench with a source.
     - Every bench that drives ``in``; the datasheet's port table.
   * - S4
     - Only leaf blocks were to be laid out, with M2 and its reference, and
       M3 and its replica, in separate cells, so the matched pairs and the
       routing between blocks were never drawn or extracted.
     - high
     - The whole macro is to be drawn as one top cell with the matched pairs
       in shared arrays, and the rows simulated on its extraction.
     - The drawn core ``gerlna_core`` holds M2 with its replica in common
       centroid and M3 beside its replica; DRC and LVS in
       ``signoff/gerlna_core.toml``, and every locked row runs on its
       extraction.

Review of the first cut
-----------------------

The first cut was read as a designer reads it (netlists, benches and run logs), and the noise of the ``lna``
bench was run again with ngspice's contribution summary at slow_hot. One reviewer with the requirements, the
revised plan and the landed circuit then worked through the noise repairs and the drawn core by hand. No
limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - NF of 2.71 dB at slow_hot (schematic, commit d8e9710) left 0.29 dB for extraction and mismatch, and
       about half of the added noise came from the bias network (Mb2, the servo share's gate resistor, Rb2 through Cc2, Mb2's gate filter).
     - high
     - Noise repairs on the schematic before drawing, aiming at 2.3 dB worst.
     - ``nf`` row on the extracted core; ``nf_mismatch`` row (20 samples at slow_hot); the contribution
       tables in the design notes, before and after.
   * - 11
     - A lower gm/Id in Mb2 lowers vbp2, where the DAC units and their switches hang. At code 15 the unit
       drains were already within 10 mV of vbp2 at 0.21 to 0.24 V at the slow corners (operating points,
       schematic, commit d8e9710).
     - high
     - See the design notes on Mb2's source degeneration.
     - ``dac_headroom`` row at slow_hot and slow_cold; ``cancellation`` row at slow_cold.
   * - 12
     - Once the core has its layout key, a fault that patches only a schematic moves no row.
     - high
     - A circuit fault patches the netlist alone. The layout script reads every device's size from the
       netlists, so the fault's entry rebuilds the GDS with the slip drawn in.
     - The faults check on ``tests/faults/rf_in_rhigh.patch`` (``s11`` row) and
       ``tests/faults/cc2_units_small.patch`` (``nf`` row).
   * - 13
     - LVS of the top alone, with its probe pairs joined, passes a Cc2 drawn to in rather than cin, or a Cf
       drawn to in rather than fb; and the schematic's wire loads are ideal elements that LVS refuses.
     - high
     - ``gerlna_core`` passes DRC and LVS with its pairs apart in its own configuration; its wire loads went
       when it was drawn.
     - LVS in ``signoff/gerlna_core.toml``; the ``cancel`` and ``loop`` benches on its extraction.
   * - 14
     - The extraction is flat and renumbered, so device probes in the ``outg`` and ``biasmatch`` benches
       void their runs.
     - high
     - Both benches, and the model's block simulations, measure through the core's pins: gm2 from cin to out
       and gm3 from ain to out with out held, gm1 and Rf from the admittances at in and y, Cc2 and Rb2 from
       the admittance at cin.
     - ``output_conductance``, ``bias_match`` and ``model_agreement`` rows on the extraction.
   * - 15
     - Magic writes one device a finger, so a CI run on the extraction was estimated at 180 CPU-minutes,
       past the 120-minute limit on a two-core machine.
     - medium
     - The cancellation and nf_mismatch searches take each sign from an AC analysis at 30 MHz; the function
       rows keep transient captures with the real waits.
     - CPU and wall time of CI in ``doc/runtime.rst``.
   * - 16
     - The ``bias_match`` row had a minimum of zero and could not fail; the top's wiring was copied in four
       benches.
     - medium
     - ``bias_match`` judges the sigma over mean of gm2/gm3 against the trim budget's 3.5%. Every bench
       instantiates ``gerlna`` or ``gerlna_core``.
     - ``bias_match`` row.
   * - 17
     - The search kept the largest code whose in-phase response was positive, the code below the null, so
       the residual reached a whole step (tt sample 18 at code 7, 23.8 dB, where code 8 gives 32.8 dB, by AC
       on the schematic at commit d8e9710).
     - high
     - After the four signs, the code found and the next one up are compared by the size of their in-phase
       responses and the smaller is kept. Both codes are always among the search's own captures (the code
       above is the failed trial of the lowest clear bit), so no capture is added.
     - ``cancellation`` row over its 80 samples; ``tests/test_trim.py`` with the null just above and just
       below a code.

Review of the half-current revision
-----------------------------------

The signed-off design (commit 7ce82cb) was measured again, and one reviewer with the specification, the plan of
the revision and the landed design worked its cases by hand. The last column names what now covers each case.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - An M2 of about 480 um at gm/Id 17 adds 0.65 to 1.1 pF at X through Cc2. At the slow corners S11 falls
       to -8.0 to -7.0 dB and the pole of Rs with C_X costs 0.4 to 0.7 dB of gain at 100 MHz.
     - high
     - M2 stays at L = 0.2 um, because the halo gives no more current per width at 0.13 um. The inverter is
       a quarter wider (0.28 mA at tt), which lowers Rin at the slow corners. See the design notes on the
       half-current output stage.
     - ``s11`` and ``gain`` rows on the extraction; C_X from the ``model`` bench's block figures before and
       after, in the design notes.
   * - 19
     - A 30 uA M2 replica at gm/Id 17 puts the spread of gm2/gm3 near 4.4% against the trim budget's 3.5%.
     - medium
     - The M2 replica takes eight fingers of M2 at 1:12 (150 uA at code 8) and the follower replica is a
       whole copy of M3 (1:1). The supply row is set from the sum: at most 2.8 mA.
     - ``bias_match`` row; ``supply_budget`` row at tt.
   * - 20
     - A supply current of 2.0 mA, or a figure of merit of 4.0, lies below M2's own budget.
     - medium
     - Both are dropped as out of reach for this architecture. The figure of merit is a stretch row of at
       least 2.4 per mW at tt.
     - ``fom`` stretch row at tt.
   * - 21
     - With I(M2) halved, the servo share at code 0 falls to about 0.045 mA at tt, near two sigma of the
       replica mismatch, so some samples run the servo to its limit where the search takes its reference.
     - medium
     - Mb2 carries 0.6 of I(M2) instead of 0.83, and the DAC law is I0 (8 + code)/16, so code 0 keeps half of
       I0 in M2. The servo share at code 0 is then about 0.33 mA at every corner.
     - ``servo_share`` row (code 0, 20 samples at each corner, from a copy of Mbs at its gate and drain
       voltages); the ``cancel`` bench prints the share at codes 0 and 15; ``cancellation`` and
       ``held_cancellation`` rows over their 80 samples.

Not checked by the reviewer, and covered here: recovery from code 0 to code 15 within the 20 us wait (the
``function`` rows), servo settling and start-up with the smaller currents (``startup`` and ``servo_stability``
rows), the held-code rejection (``held_cancellation`` row), the area (``core_area`` stretch row) and supply
rejection (``supply_rejection`` stretch row).

Review of the power-down revision
---------------------------------

The half-current design (commit dd496c9) was measured again on a clean clone and on the extraction, and one
reviewer with the specification, the plan of the revision and the landed design worked its limits, errors and
mode changes by hand. The last column names what now covers each case.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - With a series switch under Mn1 alone, Mp1 pulls X toward vdd through a sleep, so X wakes 0.2 to 0.5 V
       from its operating point, and a 0.3 V start is still 22 mV off after a 2 us pulse. Through Rb2 Cc2 that
       moves out by 0.1 V and the servo runs off as at power-up. The live half also leaks about 1 uA at 85 C.
     - high
     - Both halves of the inverter are cut, so X keeps its charge on the 1 nF. The wake pulse is timed from
       the reference current and lasts 4.5 to 5.3 us, and a small gate across Rf speeds X while Y sits at a
       rail.
     - ``wake`` row at every corner, from X 0.4 V above and below its operating point, with X at the pulse's
       end printed; ``off_current`` row 20 us after en falls.
   * - 23
     - A voltage held on the servo's capacitor belongs to the last wake's code and droops at 85 C, so after a
       long sleep the servo wakes at a rail, and the step from code 0 to 15 needs about 10 us of the servo.
     - high
     - The trim wait stays 20 us. The Mbs gate is pulled to vdd in power-down, and during the pulse the
       servo output is held by a preset whose current follows the code. The servo loop's gain is under -7 dB
       at every frequency while the preset holds it, so no second stability case arises.
     - ``wake`` row with every net of the macro, the Mbs gate among them, started at each rail, at codes 0
       and 15; ``function`` rows at every corner with the 20 us waits. The loop gain in the preset mode is
       from a scratch copy of the ``servo`` deck on the schematic with the delay node held at vdd, at tt,
       slow_cold and fast_cold, recorded in the design notes; no committed bench holds the pulse, because it
       is an internal net that an AC deck of the extraction cannot drive.
   * - 24
     - An RC delay on the edge of en gives no pulse after a 100 ns low, nor on a 20 us supply ramp with en
       tied high, and the macro then restarts as at power-up.
     - high
     - The pulse follows a level: while en is low or the power-on detector holds, a strong switch holds the
       delay capacitor at vdd. The delay ends at a threshold set by a PMOS at a mirrored current.
     - ``wake_sequences`` row (``enable`` bench): en low for 50 ns and 300 ns, and power-ups on 20 us and
       100 us supply ramps with the reference up first.
   * - 25
     - The reference diode's gate is the iref pin, so pulling it to vss sinks the chip reference's 20 uA, and
       an ideal source forced into an opened pin wakes the macro from a state no chip has.
     - high
     - A series switch opens the pin from the diode and the mirror gates are pulled to vss. Every bench that
       toggles en drives iref from a PMOS mirror on the chip's always-on supply.
     - ``off_reference`` row at the four corners, and at ff, 1.32 V, 85 C in ``signoff/gerlna_leakage.toml``.
   * - 26
     - The CI record of revision 3 was 179.6 CPU-minutes, and the new benches and devices add 10 to 20%.
     - medium
     - The CPU budget is held on the machine that runs CI and recorded with each landing.
     - CPU and wall time of CI in the run-time record: 92.6 CPU-minutes and 921 s on 8 cores at commit
       819f555, the landing of the power-down design, 78.1 CPU-minutes and 764 s at commit 3d48790, with
       the compression row and the abstract's rebuilt check, 103.9 CPU-minutes and 1074 s at commit
       fbbdab3, with the gate-stress rows and the settled tone reads, and 170.9 CPU-minutes and 1761 s at
       commit 75f0f34 on a machine 1.83 times slower on the same bench, with the sleep-entry configuration.

Found on the landed design
--------------------------

Runs of the landed power-down design's extraction found three more cases.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At a wake from a long sleep Cc3 carried Y's fall of up to 0.9 V onto the freshly released g3, so M3
       saw 2.31 V from gate to drain.
     - high
     - The g2 and g3 switches release about 100 ns late and are wider.
     - ``gate_stress`` and ``gate_stress_sequences`` rows.
   * - L2
     - Compression was read 1 us after the tone started, before out's DC servo settled, up to 9 mV high.
     - medium
     - Every large tone is read from 6 us.
     - ``compression`` stretch row, ``large_signal`` row.
   * - L3
     - Entering sleep at ss, 1.32 V, -20 C, the g3 switch dropped g3 at once; Cc3 took the floating Y to
       -0.34 V, 1.665 V across the Rf gate.
     - low
     - off_late rises through a long PMOS.
     - ``gate_stress_sleep_entry`` row.
