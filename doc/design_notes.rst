Design notes
============

Short records of what failed during design, its cause and the fix. Every figure here is a schematic
simulation at tt unless the note names a corner. The first four notes come from sizing runs with ideal bias
sources in scratch decks that are not kept in the project. The rest come from ``signoff sim`` runs of the
project's benches on the working tree between commits 9c9184f and 5242b84.

M2 output conductance
---------------------

The plan asked for gds2 under 1.5% of gm2. A sweep of a 10 um sg13_lv_nmos
at VDS = 0.4 V gave gm/gds of 14 to 18 for every length from 0.13 to 1 um,
so a plain M2 at 34 mS would add about 2.3 mS at out, more than gm3. M2 is
cascoded by M2b instead, as in the reference paper's canceling stage
(Design of a Wideband LNA for Human Body Communication, section III).

Mb2 gate filter too small
-------------------------

With 1.35 pF on Mb2's gate, out coupled through Mb2's gate-drain capacitance
and the gate swung 3% of out at 10 MHz. That added about 0.3 mS to the output
conductance and cost about 2 dB of gain (17.1 dB against 19.5 dB expected).
The filter capacitor is now two 50 um by 50 um cap_cmim units to vdd, and
the gate swing is under 1% of out.

Mb2 length
----------

Mb2 at L = 1 um carries 6.5 uA/um at VSG = 0.75 V, so the 3 mA source would
have needed about 460 um. L = 0.5 um (12 uA/um, gm/gds about 60) keeps the
device at 240 um with a gds under 0.3 mS.

Cascode headroom
----------------

With out at 0.42 V and the M2 drain at 0.24 V, M2b works at 0.18 V and the cascode's output conductance was
0.7 mS, the largest term after gm3 (``outg`` bench, ideal bias stand-in). The bias block now puts out near
0.46 V (0.41 V at slow_hot) and the M2 drain near 0.25 V, and the sum of the conductances at out is 3.1 to
3.3 mS over the corners.

Bias replicas and finger widths
-------------------------------

- A 4.24 um M3 replica carried 23 to 34% less current per um than M3's 12 um fingers, and the gap moved with
  the corner. Every replica now uses its main device's finger width, and every NMOS mirror 1 um fingers.
- At L = 0.3 um M3's current still rises about 6% per 100 mV of VDS, so a diode-connected replica misjudged
  I(M3) by 16 to 30%. The replica is a follower with its drain on vdd, as M3 has, and its source is the servo's
  reference; a separate diode sets vg3.
- One 32 um PMOS finger carried a third of the current of two 16 um fingers and moved the M2 drain by 70 mV.
  PMOS fingers are 10 um or less.

Cascode gate noise
------------------

An unfiltered vcas of 11 kohm raised the noise figure at 10 MHz from 1.8 to 4.7 dB, because the cascode passes
its gate noise to out through M2's low output resistance. vcas goes through a 200 kohm and 4.8 pF filter. The
M2 replica's cascode takes the unfiltered vcas, since the filtered one made vbn2 overshoot at power-up.

Start-up and gate resistors
---------------------------

With Rb2 and Rb3 of 160 kohm, start-up took 27 us at slow_cold and 22 us at fast_cold against 20 us. The
servo output settles last, and only once M2's gate has relaxed through Rb2 Cc2 after the coupling capacitor of
the electrode has charged. Rb2 and Rb3 are now about 80 kohm: start-up is 12 to 17 us, and the noise figure at
mid-code rose by 0.05 to 0.13 dB.

Noise of the servo share's gate resistor
----------------------------------------

An 80 kohm resistor in front of Mbs's gate was 12% of the output noise at 10 MHz at slow_hot, and the noise
figure there was 2.92 dB against 3.0 dB. The resistor is now about 3 kohm, since the servo's 21.6 pF
compensation capacitor already filters the gate: the noise figure at slow_hot and 10 MHz fell to 2.70 dB, and
the servo's phase margin rose by 4 degrees.

Trim range
----------

With I(M2) = I0 (0.6 + 0.05 code) and I(M3) = 0.17 mA, the null sat at code 13 at tt and past code 15 at slow_cold.
I(M3) was lowered to 0.14 mA, which put the tt null at code 8, but at slow_cold 11 of 20 mismatch samples still
had no null in range: gm3 in weak inversion rises faster in the cold than gm2, and the null there needs up to
1.55 I0. The DAC now gives I0 (3 + code)/11, 0.27 to 1.64 of I0, and every sample at every corner has its null
in range with 24 to 33 dB of rejection. Its step near the nulls is at most 10% in current, about 7% in A.

Trim waits
----------

In the function bench, 10 us after each code change was too short at slow_hot and slow_cold. After the step
from code 0 to code 15 the servo share changes by about 0.9 mA, and its gate was still moving when code 15 was
captured, so codes 0 and 15 gave the same sign and the part was flagged. With 20 us waits the transient search
gives the same code and the same responses as the operating-point search. The procedure's default wait is now
20 us.

Matching-stage headroom
-----------------------

A stacked current source under the inverter would need 1.51 V at slow_cold to keep the inverter's typical
current (``headroom`` bench), so the matching stage stays a plain self-biased inverter. Its current falls to
0.09 mA at slow_cold, and S11 there is -12 dB, inside the -8 dB limit.

Bench faults
------------

- In an ngspice control section, ``>`` inside a ``let`` expression is read as
  output redirection, so the step figure of the ``loop`` bench vanished. The
  bench uses ``gt`` and ``lt``.
- After a second ``noise`` run the integrated-noise plot is current, so the
  ``canceltest`` bench sets the spectrum plot before it reads it.
- The ``model`` bench's sweep of gm2 and gm3 over the codes left out held, so the transistor rejection
  that followed it read 0 dB on its first run (tt, extracted). The sweep now wires the macro again when it
  ends.

Noise of the bias network
-------------------------

At commit e2dab28 the noise figure at slow_hot was 2.71 dB at 10 MHz, and about half of the added noise came
from the bias network rather than from the cancelling core. Three changes took it to 2.24 dB (commits f361bfd,
c2d1558 and 5cd742e, below). The table gives each source's share of the added noise and, in parentheses, its
part of F - 1. It comes from ngspice's noise contributions (``noise v(out) vs lin 1 f f 1``, then ``print all``)
in a scratch deck that holds the ``lna`` bench's circuit at slow_hot and code 7, the production-trim code there,
on the schematic. Rb2 and Rfb count their parallel units together.

+--------+---------------------+---------------------+---------------------+---------------------+
| Source | 10 MHz, e2dab28     | 10 MHz, 5cd742e     | 30 MHz, e2dab28     | 30 MHz, 5cd742e     |
+========+=====================+=====================+=====================+=====================+
| M2     | 29% (0.247)         | 37% (0.246)         | 30% (0.175)         | 35% (0.175)         |
+--------+---------------------+---------------------+---------------------+---------------------+
| Mb2    | 24% (0.205)         | 23% (0.153)         | 27% (0.158)         | 29% (0.143)         |
+--------+---------------------+---------------------+---------------------+---------------------+
| Rf     | 12% (0.102)         | 15% (0.101)         | 17% (0.102)         | 20% (0.101)         |
+--------+---------------------+---------------------+---------------------+---------------------+
| Rfs    | 10% (0.083)         | 0% (0.000)          | 13% (0.073)         | 0% (0.000)          |
+--------+---------------------+---------------------+---------------------+---------------------+
| Rb2    | 11% (0.098)         | 9% (0.061)          | 3% (0.018)          | 4% (0.020)          |
+--------+---------------------+---------------------+---------------------+---------------------+
| Rfb    | 6% (0.050)          | 5% (0.034)          | 1% (0.006)          | 1% (0.004)          |
+--------+---------------------+---------------------+---------------------+---------------------+
| Mbs    | 4% (0.035)          | 5% (0.035)          | 5% (0.028)          | 6% (0.028)          |
+--------+---------------------+---------------------+---------------------+---------------------+
| M3     | 2% (0.013)          | 2% (0.013)          | 2% (0.011)          | 2% (0.011)          |
+--------+---------------------+---------------------+---------------------+---------------------+
| Rest   | 3% (0.030)          | 4% (0.030)          | 2% (0.014)          | 3% (0.015)          |
+--------+---------------------+---------------------+---------------------+---------------------+
| F - 1  | 0.865 (NF 2.71 dB)  | 0.673 (NF 2.24 dB)  | 0.587 (NF 2.00 dB)  | 0.497 (NF 1.75 dB)  |
+--------+---------------------+---------------------+---------------------+---------------------+

M2 is now the largest term, and about 44% of its noise at 10 MHz is flicker noise. A longer M2 would cut it,
but it raises the input capacitance and moves the trim code, so it is not part of these changes.

Until commit 7bcc67f the ``startup`` deck still named the nets of the earlier top level and failed at every
corner, so the start-up figures below come from a copy with the core's net names (``xdut.xcore.vbn2`` and the
like, ``xdut.vbs`` for the servo node).

DAC headroom figure
-------------------

The DAC units hang on vbp2, the gate net of Mb2, so a larger source-gate voltage of Mb2 takes their headroom.
The ``dachead`` bench sets code 15 and prints the lowest unit drain voltage, less the knee of a unit-sized
reference device (sg13_lv_nmos, 2 um by 4 um, two fingers) whose gate is on the units' gate net. A unit's
current still rises by about 20%/V in saturation, so the knee is where the swept current falls 2% below the
saturation line through 0.4 and 0.6 V. It measures through nets only, so it also runs on an extraction. The
``dac_headroom`` row holds it at zero or more at slow_hot and slow_cold.

At commit b4d0ff2 (``signoff sim signoff/gerlna.toml dachead --corner slow_hot``, schematic) it was -28.2 mV
at slow_hot, where the knee is 227 mV and the units sit at 199 mV, and 44.6 mV at slow_cold. So the DAC was
already compressing at code 15 when hot, and Mb2 had no headroom to give.

Servo capacitor on the Mbs gate
-------------------------------

The 3 kohm resistor in front of the Mbs gate was 10% of the added noise at slow_hot and 10 MHz, because
nothing filtered it. The four 60 um compensation units now sit on the Mbs gate, one of them to vdd as before,
and the resistor is the 0.5 um by 30 um rhigh unit (about 80 kohm). The dominant pole is still set by the
21.6 pF and the output resistance of the servo amplifier, and the zero near 90 kHz adds phase at unity gain. The 20 um capacitor at the gate is no
longer needed.

At commit f361bfd (schematic, ``lna`` bench at slow_hot, code 7) the noise figure fell from 2.71 to 2.51 dB.
The servo phase margin was 74.3 degrees at fast_cold and 78.7 at slow_cold, and start-up at slow_cold was
17.0 us against 17.2 us before.

Coupling capacitors
-------------------

Rb2's noise reaches the gate of M2 through Cc2, so at out it falls as 1/(Rb2 Cc2^2), while start-up grows
with Rb2 Cc2. Cc2 and Cc3 are now four 60 um units each, and Rb2 and Rb3 two 0.5 um by 30 um units in
parallel, so the time constant stays near 0.9 us. At commit c2d1558 (schematic, ``lna`` bench at slow_hot,
code 7) the noise figure fell from 2.51 to 2.41 dB, the gain rose from 15.26 to 15.32 dB, S11 moved from
-12.06 to -11.73 dB, and start-up at slow_cold was 16.9 us.

Mb2 length
----------

Mb2 was still 26% of the added noise at slow_hot and 10 MHz, about a third of it flicker noise. Degeneration
of Mb2 and its diode would have taken vbp2 lower, where the DAC units had already run out of headroom. Mb2
is now 600 um by 1 um instead of 240 um by 0.5 um. Its diode, the four legs that feed the M2 replica and the
cascode source follow at L = 1 um with the same ratios, so I(M2) and the 0.83 share of Mb2 are unchanged.
The flicker noise of Mb2 at 10 MHz fell to about a quarter. The lower current density lowers the source-gate
voltage and raises vbp2 by about 50 mV at code 15.

At commit 5cd742e (schematic, ``signoff sim`` at each corner) the noise figure at slow_hot fell from 2.41 to
2.24 dB and the gain there from 15.32 to 15.14 dB, through the larger drain capacitance at out. The
``dachead`` figure rose from -28.2 to 33.2 mV at slow_hot and from 44.6 to 107.3 mV at slow_cold. Start-up
at slow_cold was 17.3 us.

We also tried two smaller steps at slow_hot and code 7 in scratch decks and left both out: Rfb doubled
(2.46 dB against 2.51 dB at that point, but start-up at slow_cold reached 20.6 us together with the doubled
Cc2 and a 480 um by 1 um Mb2), and Mbs at 96 um by 1 um (0.02 dB).

Figures at commit 5cd742e
-------------------------

Every figure is a schematic simulation by ``signoff sim signoff/gerlna.toml BENCH --corner CORNER``. The
``lna`` bench trims at 27 C and 1.2 V and then holds the code at the corner. The rejection row ran 20
mismatch samples a corner, and the nominal circuit once a corner (``--samples 0``).

+---------------------------------+----------+----------+-----------+-----------+
| Figure                          | tt       | slow_hot | slow_cold | fast_cold |
+=================================+==========+==========+===========+===========+
| Production-trim code            | 8        | 7        | 10        | 9         |
+---------------------------------+----------+----------+-----------+-----------+
| Noise figure, 10 to 100 MHz     | 1.49 dB  | 2.24 dB  | 1.11 dB   | 1.09 dB   |
+---------------------------------+----------+----------+-----------+-----------+
| Gain from the EMF, least        | 17.42 dB | 15.14 dB | 18.20 dB  | 18.79 dB  |
+---------------------------------+----------+----------+-----------+-----------+
| S11, greatest                   | -17.19 dB| -11.73 dB| -11.77 dB | -19.13 dB |
+---------------------------------+----------+----------+-----------+-----------+
| Start-up to 1%                  | 12.7 us  | 13.4 us  | 17.3 us   | 13.0 us   |
+---------------------------------+----------+----------+-----------+-----------+
| Servo phase margin              | 79.3 deg | 84.3 deg | 77.6 deg  | 73.9 deg  |
+---------------------------------+----------+----------+-----------+-----------+
| Matching-loop phase margin      | 92.9 deg | 91.0 deg | 90.6 deg  | 98.9 deg  |
+---------------------------------+----------+----------+-----------+-----------+
| Gain change, 20 mV peak         | 0.20 dB  | 0.10 dB  | 0.12 dB   | 0.26 dB   |
+---------------------------------+----------+----------+-----------+-----------+
| Rejection, nominal              | 30.0 dB  | 31.5 dB  | 27.2 dB   | 32.5 dB   |
+---------------------------------+----------+----------+-----------+-----------+
| Rejection, 20 samples, least    | 23.7 dB  | 26.2 dB  | 25.5 dB   | 25.5 dB   |
+---------------------------------+----------+----------+-----------+-----------+
| Codes found over the samples    | 7 to 9   | 8 to 9   | 10 to 12  | 8 to 10   |
+---------------------------------+----------+----------+-----------+-----------+
| DAC headroom at code 15         |          | 33.2 mV  | 107.3 mV  |           |
+---------------------------------+----------+----------+-----------+-----------+

The supply current at tt is 4.66 mA. Every sample at every corner had its null inside codes 0 to 15 (code 0
and code 15 gave opposite signs).

Probes lost in the core split
-----------------------------

When the five blocks moved into ``gerlna_core`` (commit e2dab28), the ``startup``, ``outg`` and ``biasmatch``
decks still probed nets and devices of the earlier top level and failed at every corner. ``startup`` now
probes the core's nets, and ``outg`` and ``biasmatch`` measure through the core's pins, because device probes
don't resolve on the flat extraction: gm2 is the current into out, held, over a drive on cin, gm3 the same
through ain, and the total conductance is read at out with both inputs AC-grounded. Through the pins gm2
reads 30.2 mS at tt against 34.1 mS from the device probe, since the cascode and the Cc2 divider sit between
M2 and out, and gm2/gm3 reads 15.5 against 17.4 (schematic, ``signoff sim``, commit 3ea58fd).

X to Y coupling in the first floorplan
--------------------------------------

The first drawn core ran the X nets (in, fb, cin) and the Y nets (y, ain) on neighbouring trunks and tracks,
and the extraction coupled them by 66 fF, more than Cf itself, in parallel with Cf. The signal path moved to
the upper rows next to the trunks, Cc2 and Cc3 got rows of their own, and a vss trunk now runs between the X
and the Y trunks. The coupling fell to 9 fF (``signoff extract signoff/gerlna_core.toml``, commit 8dfab03).

Signal-node parasitics of the drawn core
----------------------------------------

On the first extraction with the noise repairs (commit 7bcc67f, ``signoff sim signoff/gerlna.toml lna``) the
gain at slow_hot fell from 15.14 dB on the schematic to 13.89 dB, under the 14 dB limit, and S11 at slow_cold
rose from -11.77 to -7.76 dB, over the -8 dB limit. The wiring on g2 and g3 was 317 and 287 fF, out carried
444 fF, and g2 was coupled to out by 23 fF, which M2's gain of about 10 turns into some 250 fF at X. g2 also
saw 15.5 fF to g3 and 17 fF to test_in, and Mb2's gate stubs crossed out with 159 fF to its gate.

g2 and g3 now run on short Metal4 buses of their own above their devices, with no track or trunk. The Cc2
and Cc3 units are joined plate to plate, the X rows are stacked below the Y rows with vss trunks between them
and out, and Mb2, Mbs and M2b have one gate stub a piece. On the extraction at commit 91fcc61 g2 and g3 carry
170 and 160 fF, of which about 140 fF each is the Metal5 bottom plates of the four Cc units (the kit's
cap_cmim model has none, so the schematic carried none), out carries 248 fF, and the couplings from g2 to out,
g3, y and test_in are under 0.2 fF. The gain at slow_hot is 14.73 dB and S11 at slow_cold -9.44 dB.

Trim search on the extraction
-----------------------------

Magic writes one device a finger, so the extraction holds 402 transistors against 116 device lines in the
schematic. One search by transient captures took about 140 CPU-s at tt on it, against 25 s on the schematic,
and the function bench took 932 CPU-s at tt (``signoff sim``, commit 7bcc67f). The cancellation row's 80
searches alone would then have taken about 190 CPU-minutes. The searches of the ``lna``, ``largesignal`` and
``cancel`` benches now read each code from an AC analysis at 30 MHz (the phasor that the tester's correlation
computes, about 8 s a bench on the extraction), and the function bench keeps its transient captures with the
real waits, with a 5 ns longest step instead of 1 ns. On the schematic at tt the AC and capture readings gave
the same code on the nominal instance at tt, slow_hot and fast_cold and on five tt samples. They differed by
one code, each time in a near-tie of the last step: at slow_cold nominal (27.7 dB of rejection by captures
against 29.0 dB by AC), on tt sample 10 (30.17 against 29.97 dB) and on slow_hot samples 1 and 15 of the
production trim (noise figures within 0.008 dB). At slow_cold, codes 12 and 13, the 10 uA test tone makes a
capture read about 1.2% of the code span lower than AC, while a tone of a fifth of that agrees within 0.07%.

Unit drains unnamed on the extraction
-------------------------------------

The ``dachead`` bench probed the DAC unit drains by their schematic names and voided its run on the first
full sign-off on the extraction (commit e4067fc). The units of one trim bit are interchangeable to LVS, so
the extraction kept only unit26's name and called the others by generated names. The layout script now puts
a text label on each unit drain, the extraction names them ``xbias_unit0`` to ``xbias_unit26``, and the bench
probes those names. LVS still matches, and the headroom reads 33.2 mV at slow_hot and 107.3 mV at slow_cold
on the extraction (``signoff sim signoff/gerlna.toml dachead``, commit f6dc8dc), as on the schematic.

Coupling bridges drawn for one plate size
-----------------------------------------

The second planted circuit fault draws the Cc2 units 30 um on a side. With that patch alone LVS failed and the
``model`` bench read Cc2 as 1.40 pF, one unit, because the layout script drew the joins between neighbouring
plates for the kit cell's top-plate margin at 60 um (0.39 um), while at 30 um it is 0.51 um, so three units
floated. The script now keeps each capacitor's drawn plate edges and draws the joins to them. The GDS of the
design itself is unchanged (KLayout's layout compare, commit 7886987), and with the patch applied the core
matches LVS (``signoff run signoff/gerlna_core.toml --only lvs`` on a patched copy).

Two layouts drawn at once
-------------------------

The project's CI failed at commit c7ec12e: the sign-off run builds the GDS of both planted circuit faults
at the same time, and the build of ``cc2_units_small`` ended with error 1 while the other passed. The kit's
PCell library preprocesses each of its modules into a file of fixed name in the temporary folder
(``bondpad_code_pre.py`` and the like) and deletes it after loading, so one build deleted a file that the
other was still loading (``FileNotFoundError``). On a clean clone the layout script failed in 3 of 60 runs
of 3 at once. It now gives the kit's library a temporary folder of its own for the load and removes it
after; 36 runs of 4 at once all passed, and the GDS is unchanged (KLayout's layout compare against the
build of c7ec12e).

Half the supply current
-----------------------

The signed-off design took 4.66 mA at tt, 83% of it in M2 at gm/Id near 9. Revision 3 keeps gm2 near
32 mS and buys it at gm/Id near 17, close to M3's inversion level, so that gm2/gm3 follows the mirrors'
current ratio over temperature. Every figure in this note is a schematic simulation by ``signoff sim
signoff/gerlna.toml BENCH --corner CORNER --schematic --samples 0`` or an operating point of the same
circuit in a scratch deck, between commits 7ce82cb and a4c025f, unless it names the extraction.

+--------------------+-------------------------------+-------------------------------+----------------------------------+
| Device             | 7ce82cb                       | a4c025f                       | Reason                           |
+====================+===============================+===============================+==================================+
| M2                 | 160 um / 0.2 um, 3.87 mA      | 480 um / 0.2 um, 1.86 mA      | gm/Id 17 for the same gm2        |
+--------------------+-------------------------------+-------------------------------+----------------------------------+
| M2b                | 160 um / 0.2 um               | 240 um / 0.2 um               | less drain capacitance at out    |
+--------------------+-------------------------------+-------------------------------+----------------------------------+
| Mb2                | 600 um / 1 um, 0.83 I(M2)     | 210 um / 1 um, 0.60 I(M2)     | servo share at code 0            |
+--------------------+-------------------------------+-------------------------------+----------------------------------+
| M2 replica         | 2 + 2 fingers, 1:16, 0.12 mA  | 8 + 4 fingers, 1:12, 0.15 mA  | spread of gm2/gm3                |
+--------------------+-------------------------------+-------------------------------+----------------------------------+
| Follower replica   | 1 finger, 1:2                 | 2 fingers, 1:1                | spread of gm2/gm3                |
+--------------------+-------------------------------+-------------------------------+----------------------------------+
| DAC law            | I0 (3 + code)/11              | I0 (8 + code)/16              | step near the nulls under 7%     |
+--------------------+-------------------------------+-------------------------------+----------------------------------+
| Inverter           | 8 + 24 um, 0.22 mA            | 10 + 30 um, 0.28 mA           | S11 at the slow corners          |
+--------------------+-------------------------------+-------------------------------+----------------------------------+
| Supply at tt       | 4.66 mA                       | 2.65 mA                       |                                  |
+--------------------+-------------------------------+-------------------------------+----------------------------------+

M2 stays at L = 0.2 um. A sweep of a 10 um sg13_lv_nmos at VDS = 0.25 V gave gm/Id 16.4 at 4.3 uA/um at
L = 0.2 um and 18.5 at 2.9 uA/um at L = 0.13 um, because the halo implant raises the threshold of the short
device. So L = 0.13 um buys no width, and it would cost flicker noise and matching.

Cascode in triode after the resize
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the old cascode bias, M2b sat in triode at code 8 (VDS 0.146 V against a saturation voltage of
0.161 V, d2 at 0.33 V) and deeper at code 15 (0.09 V). The old bias made d2 rise with the code as fast as
M2's saturation voltage did in strong inversion. At gm/Id 17 M2's saturation voltage moves by only 20 mV
from code 0 to 15 while M2b's rises by 45 mV. The cascode diode now has M2b's current density (1 um at
L = 0.2 um, 4 to 11 uA with the code), so vcas follows M2b's gate voltage, and d2 sits near a foot of
7.5 kohm with a fixed 20 uA. d2 is 0.21 to 0.25 V from code 0 to 15, and M2 and M2b keep at least 65 mV
above saturation at tt.

Spread of gm2/gm3 at gm/Id 17
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the M2 replica at 1:16 (six fingers) and the follower replica at 1:2, ``bias_match`` read 3.75% at tt
over 20 samples, against the trim budget's 3.5%. gm2 spread by 2.3% and gm3 by 2.4%, because a finger's
current mismatch grows with gm/Id at a given area, and both replicas now run near gm/Id 15 to 17. In
scratch copies, twelve replica fingers alone gave 3.28%, the follower at 1:1 alone 3.00%, and both 2.88%,
at 0.06 to 0.17 mA more. We took eight replica fingers (1:12) and the follower at 1:1, which gave 2.87% on
the schematic and 3.10% on the extraction (``signoff sim signoff/gerlna.toml biasmatch --corner tt``,
commit c7bcb41), at 2.65 mA in all.

Input match with the wider M2
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

M2's gate capacitance reaches X through Cc2, and the wider M2 raised S11 at slow_cold from -11.77 to
-10.82 dB. The inverter is a quarter wider (0.28 mA at tt), so Rin falls at the slow corners, where it sat
well above 400 ohm, and S11 at slow_cold came back to -12.57 dB. The ``model`` bench's block figures on the
extraction put C_X at 0.72 pF (slow_hot) and 0.75 pF (slow_cold) at commit 7ce82cb, and at 1.41 and 1.48 pF
at commit f906a46, so the wider M2 adds about 0.7 pF at X, more than the 0.4 pF the plan allowed. gm1 rose
from 2.14 and 2.17 mS to 2.68 and 2.71 mS at the same corners, which more than pays for it: S11 on the
extraction is now at most -11.5 dB against -9.45 dB before, and the gain at slow_hot is 16.5 dB against
14.8 dB.

Trim law
~~~~~~~~

After the resize the tt null sat at code 10, because gm2/gm3 through the pins came out higher than at
7ce82cb. The follower replica's sink went down by a fifth, which lowered I(M3) to 0.115 mA and put the tt
null at code 7.8. The nominal nulls of the ``cancel`` bench then lay at codes 5.8 (slow_hot), 7.8 (tt), 9.6
(fast_cold) and 10.8 (slow_cold), a narrower range than before, since both devices now follow one law in
temperature. With the law I0 (3 + code)/11 a step at code 6 was 11% of I(M2). The DAC now has eight fixed
units, I0 (8 + code)/16, so a step from code 4 to 12 is 8.3% to 5% of I(M2), and less of A, because gm2
grows more slowly than its current. The load diode grew from 6.6 to 9.6 um with the fixed units, so vbp2
keeps its level and the DAC headroom rose to 62.9 mV at slow_hot and 131.3 mV at slow_cold (extracted,
``dachead``, commit c7bcb41).

Common centroid of a pair of like size
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the follower replica a whole copy of M3, ``make gds`` stopped: the common-centroid rule spreads replica
fingers between parts of the main device, and two fingers can't hold two replicas between them. A pair of
like size is now drawn as M3's halves at both ends with the replica between them.

Figures of the half-current release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both columns are the worst value of each row over its corners and samples on the extracted core, from
``signoff run signoff/gerlna.toml --release`` at commit 9f16e3b (4.66 mA) and at commit 3d02396 (2.65 mA).

+---------------------------+--------------------------+--------------------------+
| Row                       | 9f16e3b                  | 3d02396                  |
+===========================+==========================+==========================+
| supply_current            | 4.66 mA                  | 2.65 mA                  |
+---------------------------+--------------------------+--------------------------+
| gain                      | 14.81 dB (slow_hot)      | 16.49 dB (slow_hot)      |
+---------------------------+--------------------------+--------------------------+
| nf                        | 2.22 dB (slow_hot)       | 1.59 dB (slow_hot)       |
+---------------------------+--------------------------+--------------------------+
| s11                       | -9.45 dB (slow_cold)     | -11.50 dB (slow_cold)    |
+---------------------------+--------------------------+--------------------------+
| cancellation              | 29.5 dB                  | 29.0 dB                  |
+---------------------------+--------------------------+--------------------------+
| nf_mismatch               | 2.29 dB                  | 1.64 dB                  |
+---------------------------+--------------------------+--------------------------+
| function                  | 15.91 dB (slow_hot)      | 18.50 dB (slow_hot)      |
+---------------------------+--------------------------+--------------------------+
| stability                 | 75.9 deg (slow_cold)     | 78.5 deg (slow_cold)     |
+---------------------------+--------------------------+--------------------------+
| servo_stability           | 71.0 deg (fast_cold)     | 70.0 deg (fast_cold)     |
+---------------------------+--------------------------+--------------------------+
| startup                   | 17.38 us (slow_cold)     | 17.92 us (slow_cold)     |
+---------------------------+--------------------------+--------------------------+
| model_agreement           | 0.008 dB                 | 0.016 dB                 |
+---------------------------+--------------------------+--------------------------+
| bias_match                | 2.58%                    | 2.13%                    |
+---------------------------+--------------------------+--------------------------+
| dac_headroom              | 33.2 mV (slow_hot)       | 62.9 mV (slow_hot)       |
+---------------------------+--------------------------+--------------------------+
| nf_1mhz (stretch)         | 11.33 dB (slow_hot)      | 9.03 dB (slow_hot)       |
+---------------------------+--------------------------+--------------------------+
| supply_rejection          | 17.92 dB (commit 5faecbd)| 18.38 dB (slow_cold)     |
+---------------------------+--------------------------+--------------------------+
| held_cancellation         | not a row                | 25.7 dB                  |
+---------------------------+--------------------------+--------------------------+
| servo_share, code 0       | not a row                | 0.27 mA                  |
+---------------------------+--------------------------+--------------------------+
| fom at tt (stretch)       | 1.47 per mW              | 3.10 per mW              |
+---------------------------+--------------------------+--------------------------+
| core_area (stretch)       | 0.147 mm2                | 0.098 mm2                |
+---------------------------+--------------------------+--------------------------+

Three rows lost a little margin. Start-up at slow_cold gave up 0.54 us, because Rb2, Rb3 and Rfb are longer
for the noise figure at 1 MHz (the attempts below). The servo's phase margin at fast_cold fell by 1 degree
and the lowest rejection by 0.5 dB (tt sample 19), and no run has traced either to its cause. The model's
agreement went from 0.008 to 0.016 dB, far inside its 0.3 dB limit.

Noise contributions at slow_hot
-------------------------------

The tables give each source's share of the added noise and, in parentheses, its part of F - 1, grouped as in
"Noise of the bias network" above. Every figure is a schematic simulation at slow_hot.
The deck is the ``lna`` bench's own ``amplifier.sp``, as ``signoff sim signoff/gerlna.toml lna --corner
slow_hot --schematic --samples 0`` writes it at each commit, with the code parameter held at that commit's
production-trim code and ``noise v(out) vs lin 1 f f 1`` at 1, 10 and 30 MHz. The codes are the ``code``
figure of that bench at slow_hot: 8 at commit 7ce82cb (the signed-off 4.66 mA design) and 6 at commit
a4c025f (half the supply current). F - 1 takes the source noise at 85 C and refers it to 290 K, as the bench
does, so the parts add up to the bench's noise figures (9.616 dB at 1 MHz and 1.614 dB at 10 MHz for
a4c025f). Each resistor and transistor is counted by its device total, and parallel units are counted
together.

The groups that are not single devices are these:

- M2 replica (vbn2): the twelve replica fingers and the four replica cascodes.
- vbp2 diode and legs: the load reference diode and the four legs that feed the M2 replica.
- Reference mirror: the iref diode, the pbias sink and the pbias diode.
- Servo amplifier: the sense filter resistor, tail, input pair and mirror.
- Level shift: the vg3 source, diode and resistor.
- Rest: Rb3, the DAC units and switches, the follower replica, the 5 kohm load and the fixture.

In the band
~~~~~~~~~~~

+---------------------+--------------------+--------------------+--------------------+--------------------+
| Source              | 10 MHz, 7ce82cb    | 10 MHz, a4c025f    | 30 MHz, 7ce82cb    | 30 MHz, a4c025f    |
+=====================+====================+====================+====================+====================+
| M2                  | 38% (0.248)        | 35% (0.158)        | 36% (0.174)        | 38% (0.133)        |
+---------------------+--------------------+--------------------+--------------------+--------------------+
| Mb2                 | 23% (0.150)        | 13% (0.060)        | 29% (0.139)        | 16% (0.057)        |
+---------------------+--------------------+--------------------+--------------------+--------------------+
| Rf                  | 14% (0.096)        | 20% (0.090)        | 20% (0.096)        | 26% (0.090)        |
+---------------------+--------------------+--------------------+--------------------+--------------------+
| Rfs                 | 0% (0.000)         | 0% (0.000)         | 0% (0.000)         | 0% (0.000)         |
+---------------------+--------------------+--------------------+--------------------+--------------------+
| Rb2                 | 9% (0.063)         | 14% (0.065)        | 4% (0.021)         | 6% (0.021)         |
+---------------------+--------------------+--------------------+--------------------+--------------------+
| Rfb                 | 5% (0.034)         | 2% (0.008)         | 1% (0.004)         | 0% (0.001)         |
+---------------------+--------------------+--------------------+--------------------+--------------------+
| Mbs                 | 5% (0.035)         | 10% (0.047)        | 6% (0.028)         | 10% (0.036)        |
+---------------------+--------------------+--------------------+--------------------+--------------------+
| M3                  | 2% (0.012)         | 3% (0.012)         | 2% (0.010)         | 3% (0.010)         |
+---------------------+--------------------+--------------------+--------------------+--------------------+
| M2b                 | 1% (0.007)         | 0% (0.002)         | 1% (0.005)         | 0% (0.002)         |
+---------------------+--------------------+--------------------+--------------------+--------------------+
| Inverter            | 0% (0.002)         | 0% (0.000)         | 0% (0.001)         | 0% (0.000)         |
+---------------------+--------------------+--------------------+--------------------+--------------------+
| M2 replica (vbn2)   | 0% (0.002)         | 0% (0.001)         | 0% (0.000)         | 0% (0.000)         |
+---------------------+--------------------+--------------------+--------------------+--------------------+
| vbp2 diode and legs | 0% (0.003)         | 0% (0.001)         | 0% (0.001)         | 0% (0.000)         |
+---------------------+--------------------+--------------------+--------------------+--------------------+
| Cascode filter      | 1% (0.006)         | 0% (0.002)         | 0% (0.001)         | 0% (0.000)         |
+---------------------+--------------------+--------------------+--------------------+--------------------+
| Reference mirror    | 0% (0.002)         | 0% (0.001)         | 0% (0.000)         | 0% (0.000)         |
+---------------------+--------------------+--------------------+--------------------+--------------------+
| Servo amplifier     | 0% (0.000)         | 0% (0.001)         | 0% (0.000)         | 0% (0.000)         |
+---------------------+--------------------+--------------------+--------------------+--------------------+
| Level shift         | 0% (0.000)         | 0% (0.000)         | 0% (0.000)         | 0% (0.000)         |
+---------------------+--------------------+--------------------+--------------------+--------------------+
| Rest                | 0% (0.002)         | 0% (0.002)         | 0% (0.002)         | 1% (0.002)         |
+---------------------+--------------------+--------------------+--------------------+--------------------+
| F - 1               | 0.663 (NF 2.21 dB) | 0.450 (NF 1.61 dB) | 0.482 (NF 1.71 dB) | 0.352 (NF 1.31 dB) |
+---------------------+--------------------+--------------------+--------------------+--------------------+

Halving the supply current lowered F - 1 at 10 MHz from 0.663 to 0.450. Most of it came from Mb2, whose noise
current fell with its current, and from M2 at its lower excess noise factor. Rf is now the second term, and
Mbs has grown to a tenth of the added noise.

At 1 MHz
~~~~~~~~

+---------------------+----------------------+--------------------+--------------------+--------------------+--------------------+
| Source              | 7ce82cb              | a4c025f            | fbb2a09            | 68a16ed            | e0d8eef            |
+=====================+======================+====================+====================+====================+====================+
| M2                  | 11% (1.341)          | 7% (0.543)         | 10% (0.527)        | 7% (0.543)         | 8% (0.537)         |
+---------------------+----------------------+--------------------+--------------------+--------------------+--------------------+
| Mb2                 | 3% (0.331)           | 2% (0.122)         | 2% (0.120)         | 2% (0.122)         | 2% (0.121)         |
+---------------------+----------------------+--------------------+--------------------+--------------------+--------------------+
| Rf                  | 1% (0.102)           | 1% (0.097)         | 2% (0.100)         | 1% (0.097)         | 1% (0.096)         |
+---------------------+----------------------+--------------------+--------------------+--------------------+--------------------+
| Rfs                 | 0% (0.000)           | 0% (0.000)         | 0% (0.000)         | 0% (0.000)         | 0% (0.000)         |
+---------------------+----------------------+--------------------+--------------------+--------------------+--------------------+
| Rb2                 | 38% (4.844)          | 63% (5.137)        | 46% (2.496)        | 65% (5.137)        | 63% (4.432)        |
+---------------------+----------------------+--------------------+--------------------+--------------------+--------------------+
| Rfb                 | 27% (3.435)          | 9% (0.766)         | 14% (0.755)        | 5% (0.423)         | 6% (0.411)         |
+---------------------+----------------------+--------------------+--------------------+--------------------+--------------------+
| Mbs                 | 1% (0.144)           | 2% (0.206)         | 4% (0.198)         | 3% (0.206)         | 3% (0.204)         |
+---------------------+----------------------+--------------------+--------------------+--------------------+--------------------+
| M3                  | 0% (0.041)           | 0% (0.037)         | 1% (0.039)         | 0% (0.037)         | 0% (0.037)         |
+---------------------+----------------------+--------------------+--------------------+--------------------+--------------------+
| M2b                 | 0% (0.042)           | 0% (0.008)         | 0% (0.008)         | 0% (0.008)         | 0% (0.008)         |
+---------------------+----------------------+--------------------+--------------------+--------------------+--------------------+
| Inverter            | 1% (0.130)           | 2% (0.134)         | 2% (0.127)         | 2% (0.134)         | 2% (0.148)         |
+---------------------+----------------------+--------------------+--------------------+--------------------+--------------------+
| M2 replica (vbn2)   | 7% (0.835)           | 3% (0.251)         | 4% (0.245)         | 3% (0.251)         | 3% (0.186)         |
+---------------------+----------------------+--------------------+--------------------+--------------------+--------------------+
| vbp2 diode and legs | 2% (0.269)           | 1% (0.103)         | 2% (0.104)         | 2% (0.178)         | 2% (0.123)         |
+---------------------+----------------------+--------------------+--------------------+--------------------+--------------------+
| Cascode filter      | 5% (0.593)           | 2% (0.162)         | 3% (0.147)         | 2% (0.162)         | 2% (0.156)         |
+---------------------+----------------------+--------------------+--------------------+--------------------+--------------------+
| Reference mirror    | 3% (0.330)           | 4% (0.358)         | 7% (0.376)         | 5% (0.364)         | 4% (0.296)         |
+---------------------+----------------------+--------------------+--------------------+--------------------+--------------------+
| Servo amplifier     | 1% (0.099)           | 2% (0.134)         | 2% (0.133)         | 2% (0.134)         | 2% (0.132)         |
+---------------------+----------------------+--------------------+--------------------+--------------------+--------------------+
| Level shift         | 1% (0.077)           | 1% (0.083)         | 2% (0.085)         | 1% (0.083)         | 1% (0.074)         |
+---------------------+----------------------+--------------------+--------------------+--------------------+--------------------+
| Rest                | 0% (0.028)           | 0% (0.015)         | 0% (0.016)         | 1% (0.043)         | 0% (0.032)         |
+---------------------+----------------------+--------------------+--------------------+--------------------+--------------------+
| F - 1               | 12.642 (NF 11.35 dB) | 8.154 (NF 9.62 dB) | 5.477 (NF 8.11 dB) | 7.920 (NF 9.50 dB) | 6.994 (NF 9.03 dB) |
+---------------------+----------------------+--------------------+--------------------+--------------------+--------------------+

Columns three to five are the attempts below (commit fbb2a09 at its own trim code, 5). At a4c025f M2's larger
gate area cut its flicker noise, and M2's part fell from 1.341 to 0.543, of which 0.415 is still flicker.
Mb2's gate filter fell from 3.435 to 0.766 with Mb2's smaller gm. Rb2 did not move (4.844 against 5.137) and
is now 63% of the added noise at slow_hot and 55 to 61% at the other three corners. Rfs is filtered by the
servo capacitor and adds nothing at any frequency.

Rb2 reaches M2 through Cc2, and X carries about half of the EMF, so its part of F - 1 is close to
4kT / (omega^2 Rb2 Cc2^2) over the source's 4kT0 Rs. The vbn2 node (the M2 replica diode, its legs and the
reference mirror behind them) reaches the gate through the same divider as a low-pass and falls as
1 / (omega Rb2 Cc2)^2.

Attempts at the noise figure at 1 MHz
-------------------------------------

The stretch row asks for 4.0 dB at 1 MHz, which is F - 1 of 1.51. At a4c025f the terms other than Rb2 already
add up to 3.0 at slow_hot, so even a silent Rb2 would leave 6.0 dB there. The attempts change only passives and
gate filters. Each was checked on the schematic by ``signoff sim signoff/gerlna.toml BENCH --corner CORNER
--schematic --samples 0`` with the ``lna`` and ``startup`` benches at the four corners and the ``cancel``
bench at slow_cold, at the commit named. An attempt is kept only if the noise figure from 10 to 100 MHz, the
least gain and the greatest S11 get no worse than at a4c025f by more than 0.05 dB, start-up stays within
18 us at every corner (2 us of the 20 us limit are left to the extraction) and the rejection at slow_cold is
at least 25 dB.

+---------+-----------------------------+-----------+-----------+-----------+-----------+
| Commit  | Figure                      | tt        | slow_hot  | slow_cold | fast_cold |
+=========+=============================+===========+===========+===========+===========+
| a4c025f | Production-trim code        | 8         | 6         | 10        | 10        |
+---------+-----------------------------+-----------+-----------+-----------+-----------+
| a4c025f | Noise figure at 1 MHz       | 8.25 dB   | 9.62 dB   | 5.95 dB   | 7.59 dB   |
+---------+-----------------------------+-----------+-----------+-----------+-----------+
| a4c025f | Noise figure, 10 to 100 MHz | 1.15 dB   | 1.61 dB   | 0.83 dB   | 0.85 dB   |
+---------+-----------------------------+-----------+-----------+-----------+-----------+
| a4c025f | Gain from the EMF, least    | 18.26 dB  | 16.92 dB  | 19.19 dB  | 19.46 dB  |
+---------+-----------------------------+-----------+-----------+-----------+-----------+
| a4c025f | S11, greatest               | -14.59 dB | -13.11 dB | -12.57 dB | -12.99 dB |
+---------+-----------------------------+-----------+-----------+-----------+-----------+
| a4c025f | Start-up to 1%              | 11.7 us   | 11.8 us   | 16.6 us   | 12.7 us   |
+---------+-----------------------------+-----------+-----------+-----------+-----------+
| fbb2a09 | Production-trim code        | 7         | 5         | 9         | 9         |
+---------+-----------------------------+-----------+-----------+-----------+-----------+
| fbb2a09 | Noise figure at 1 MHz       | 6.90 dB   | 8.11 dB   | 4.89 dB   | 6.42 dB   |
+---------+-----------------------------+-----------+-----------+-----------+-----------+
| fbb2a09 | Noise figure, 10 to 100 MHz | 1.12 dB   | 1.60 dB   | 0.82 dB   | 0.82 dB   |
+---------+-----------------------------+-----------+-----------+-----------+-----------+
| fbb2a09 | Gain from the EMF, least    | 18.18 dB  | 16.76 dB  | 19.13 dB  | 19.44 dB  |
+---------+-----------------------------+-----------+-----------+-----------+-----------+
| fbb2a09 | S11, greatest               | -14.57 dB | -13.32 dB | -12.62 dB | -12.88 dB |
+---------+-----------------------------+-----------+-----------+-----------+-----------+
| fbb2a09 | Start-up to 1%              | 11.7 us   | 11.9 us   | 16.6 us   | 12.6 us   |
+---------+-----------------------------+-----------+-----------+-----------+-----------+
| 68a16ed | Production-trim code        | 8         | 6         | 10        | 10        |
+---------+-----------------------------+-----------+-----------+-----------+-----------+
| 68a16ed | Noise figure at 1 MHz       | 8.14 dB   | 9.50 dB   | 5.85 dB   | 7.48 dB   |
+---------+-----------------------------+-----------+-----------+-----------+-----------+
| 68a16ed | Noise figure, 10 to 100 MHz | 1.15 dB   | 1.61 dB   | 0.83 dB   | 0.85 dB   |
+---------+-----------------------------+-----------+-----------+-----------+-----------+
| 68a16ed | Gain from the EMF, least    | 18.26 dB  | 16.92 dB  | 19.19 dB  | 19.46 dB  |
+---------+-----------------------------+-----------+-----------+-----------+-----------+
| 68a16ed | S11, greatest               | -14.59 dB | -13.11 dB | -12.57 dB | -12.99 dB |
+---------+-----------------------------+-----------+-----------+-----------+-----------+
| 68a16ed | Start-up to 1%              | 12.2 us   | 12.0 us   | 16.9 us   | 12.3 us   |
+---------+-----------------------------+-----------+-----------+-----------+-----------+
| e0d8eef | Production-trim code        | 8         | 6         | 10        | 10        |
+---------+-----------------------------+-----------+-----------+-----------+-----------+
| e0d8eef | Noise figure at 1 MHz       | 7.73 dB   | 9.03 dB   | 5.53 dB   | 7.13 dB   |
+---------+-----------------------------+-----------+-----------+-----------+-----------+
| e0d8eef | Noise figure, 10 to 100 MHz | 1.13 dB   | 1.57 dB   | 0.82 dB   | 0.83 dB   |
+---------+-----------------------------+-----------+-----------+-----------+-----------+
| e0d8eef | Gain from the EMF, least    | 18.26 dB  | 16.93 dB  | 19.19 dB  | 19.46 dB  |
+---------+-----------------------------+-----------+-----------+-----------+-----------+
| e0d8eef | S11, greatest               | -14.63 dB | -13.20 dB | -12.65 dB | -12.99 dB |
+---------+-----------------------------+-----------+-----------+-----------+-----------+
| e0d8eef | Start-up to 1%              | 12.9 us   | 12.5 us   | 17.8 us   | 13.1 us   |
+---------+-----------------------------+-----------+-----------+-----------+-----------+

The rejection at slow_cold was 44.1 dB at a4c025f, 37.0 dB at fbb2a09, 44.1 dB at 68a16ed and 43.2 dB at
e0d8eef.

Start-up and Rb2
~~~~~~~~~~~~~~~~

At power-up X rises over about 6 us at slow_cold while the 1 nF electrode capacitor charges. g2 follows it
through Cc2 and overshoots vbn2 by about 0.1 V, by Rb2 Cc2 times the slope of X. M2 then pulls out down to
about 0.1 V, the servo runs to its limit, and its recovery sets the start-up time. So start-up grows with
Rb2 Cc2 (Rb2 doubled gave 21.5 us at slow_cold in a scratch copy), and at a fixed time constant only the
area of Cc2 lowers Rb2's noise, as 1/Cc2.

Cc2 doubled (commit fbb2a09, reverted by 804329c)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cc2 went to eight 60 um units and Rb2 to four units in parallel, so the time constant stayed at 0.9 us and
Cc3 and Rb3 kept their four and two units of the same size. Rb2's part at slow_hot halved (5.137 to 2.496),
and the noise figure at 1 MHz fell by 1.1 to 1.5 dB at every corner, with no change in start-up.

The trim code fell by one at every corner, because more of X now reaches M2's gate past its gate
capacitance (the null at slow_cold moved from code 10.82 to 10.41 in the ``cancel`` bench). That lowered the
least gain by 0.16 dB at slow_hot, 0.08 dB at tt and 0.06 dB at slow_cold, and S11 at fast_cold rose by
0.11 dB. At a held code the gain rose instead: at slow_hot and code 6 the gain at 100 MHz was 16.975 dB
against 16.922 dB (scratch AC run of the bench's deck). The loss is the trim step of about 0.19 dB a code,
not the circuit, but it misses the rule above, so the change was reverted. It would add 14,400 um2 of MIM
(0.0144 mm2) before spacing. Six units with three Rb2 units, tried in a scratch copy, still moved slow_hot
to code 5 (16.76 dB), and S11 at fast_cold rose by 0.12 dB at an unchanged code.

Rfb doubled (commit 68a16ed, kept)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Rfb is one rhigh unit 60 um long instead of 30 um. Its part at slow_hot fell from 0.766 to 0.423 and the
noise figure at 1 MHz by 0.1 dB at every corner, and the band figures moved by 0.01 dB at most. vbp2 reaches out both
through Mb2 and through the M2 replica, in opposite senses, so filtering the Mb2 path harder raised the
vbp2 diode's term from 0.103 to 0.178. Start-up limited it: a 90 um Rfb took slow_cold to 19.5 us. It adds
no MIM area.

Rb2 and Rb3 units at 35 um (commit e0d8eef, kept)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The Rb2 and Rb3 units are 35 um long instead of 30 um, so the two time constants stay equal. Rb2's part
at slow_hot fell from 5.137 to 4.432, the vbn2 terms fell with it, and the noise figure at 1 MHz fell by 0.3
to 0.5 dB at every corner. The band noise figure fell by up to 0.03 dB and S11 improved slightly. Start-up
limited it: slow_cold reached 17.8 us, and 37.5 um units gave 18.1 us. It adds no MIM area.

We also doubled the cascode filter resistor in a scratch copy on top of 68a16ed. The noise figure at 1 MHz at
slow_hot rose from 9.50 to 9.52 dB, and vcas became the last node to settle (17.6 us at slow_cold), so it was
left out.

Where the row stands
~~~~~~~~~~~~~~~~~~~~

At e0d8eef the noise figure at 1 MHz is 7.73, 9.03, 5.53 and 7.13 dB at tt, slow_hot, slow_cold and
fast_cold. At slow_hot Rb2 is still 4.432 of F - 1 = 6.99, and the other terms add up to 2.56 (M2 0.54, of
which 0.41 is flicker, Rfb 0.41, the reference mirror 0.30, Mbs 0.20, the M2 replica 0.19, the cascode filter
0.16, the inverter 0.15). With passives alone the row can't be met at slow_hot. Rb2's term would have to fall
by about ten times, which at the same start-up means about ten times Cc2 (some 0.13 mm2 more of MIM against
the core's 0.10 mm2), and the terms of M2, the reference and the servo share would still have to halve.

None of these figures comes from the extraction or from mismatch samples. The kept changes were drawn once
the layout script read its sizes from the netlists, and the sign-off run of the release (results table of the
README) holds every row on that extraction.

Floorplan of the half-current core
----------------------------------

After the half-current resize the drawn core was 359.5 um by 492.1 um (0.177 mm2, commit 0155eb7). The
width was set by the DAC rows, which carried the bias, logic and servo groups beside them, and the height
by four MIM rows and fifteen device rows with their channels. We reduced it in four steps without changing
a device size. From 47f5433 on, each area is the ``gerlna_core.area_um2`` figure of ``signoff run
signoff/gerlna_core.toml``, which ended SIGNOFF PASS with the cc2_on_in fault caught, and ``signoff run
signoff/gerlna_top.toml`` passed at the same commit. The area at 0155eb7 is the bounding box that
``make gds`` drew.

+---------+--------------------------------------------------------------+----------------+------------+
| Commit  | Change                                                       | Size (um)      | Area (um2) |
+=========+==============================================================+================+============+
| 0155eb7 | Before                                                       | 359.5 x 492.1  | 176,896    |
+---------+--------------------------------------------------------------+----------------+------------+
| 47f5433 | Bias, logic and servo groups moved into the resistor rows,   | 300.6 x 499.1  | 150,029    |
|         | so no device row is wider than a MIM row                     |                |            |
+---------+--------------------------------------------------------------+----------------+------------+
| 44ad0d9 | Metal4 tracks over the Metal2 ones in the bias channels,     | 296.6 x 353.5  | 104,836    |
|         | shared trunk columns, Mb2 and the sense resistor in one row, |                |            |
|         | bias rows beneath the servo compensation and filter plates   |                |            |
+---------+--------------------------------------------------------------+----------------+------------+
| cdd9518 | Mb2 row beneath the filter capacitors                        | 294.6 x 336.7  | 99,204     |
+---------+--------------------------------------------------------------+----------------+------------+
| 86165a7 | Trunk columns of bias nets at 0.4 um spacing                 | 290.2 x 336.7  | 97,722     |
+---------+--------------------------------------------------------------+----------------+------------+

The largest step puts device rows under MIM plates. Only the servo compensation and the filter capacitors
(Cfb, the cascode filter and the sense capacitor) cover devices, because every one of their Metal5 bottom
plates is on vdd or vss and so shields the rows below. Beneath them lie the four DAC rows, the two rows of
bias resistors, logic and servo, and the Mb2 row. The Cc2 and Cc3 fields cover nothing, so g2 and g3 see no
new wiring. The kit's KLayout deck has no rule on what lies under a MIM (its MIM and Slt rules bound only
MIM, Metal5 and TopMetal1), and nothing under a plate is drawn above Metal4. The capacitor pads stand below
their plates on Metal3 to Metal5, so every capacitor row starts above the plates of the one before it.

A trunk column is shared by nets whose rows do not overlap. Ports run to the top edge, so a column is
shared mostly by an inner net below the first row of a port. The signal nets (in, fb, cin, y, ain, out)
keep their own columns and spacing, and the order of the columns, with vss between the X and Y trunks, is
unchanged. The Metal4 tracks are used only in the channels of the bias rows, so no bias track lies over a
signal track.

Moving Mb2 to the lower half lengthens the out trunk by about 130 um. On the extraction out carries 185 fF
against 165 fF at commit 47f5433, and its coupling to vbs_drive, its neighbouring trunk, rose from 8 to
16 fF. g2 and g3 carry 201 and 158 fF at both commits.

Every figure below is from ``signoff sim signoff/gerlna.toml BENCH --corner CORNER --samples 0`` on the
extracted core.

+---------------------------------+----------+----------+----------+----------+----------+
| Figure                          | 0155eb7  | 47f5433  | 44ad0d9  | cdd9518  | 86165a7  |
+=================================+==========+==========+==========+==========+==========+
| Gain, least, slow_hot           | 16.50 dB | 16.50 dB | 16.51 dB | 16.48 dB | 16.48 dB |
+---------------------------------+----------+----------+----------+----------+----------+
| Noise figure, most, slow_hot    | 1.627 dB | 1.629 dB | 1.630 dB | 1.630 dB | 1.630 dB |
+---------------------------------+----------+----------+----------+----------+----------+
| S11, greatest, slow_hot         | -11.94 dB| -12.00 dB| -12.00 dB| -12.02 dB| -12.02 dB|
+---------------------------------+----------+----------+----------+----------+----------+
| Gain, least, slow_cold          | 18.77 dB | 18.76 dB | 18.77 dB | 18.75 dB | 18.75 dB |
+---------------------------------+----------+----------+----------+----------+----------+
| Noise figure, most, slow_cold   | 0.838 dB | 0.839 dB | 0.840 dB | 0.840 dB | 0.840 dB |
+---------------------------------+----------+----------+----------+----------+----------+
| S11, greatest, slow_cold        | -11.34 dB| -11.42 dB| -11.43 dB| -11.46 dB| -11.46 dB|
+---------------------------------+----------+----------+----------+----------+----------+
| Start-up, slow_cold             | 16.67 us | 16.68 us | 16.68 us | 16.67 us | 16.66 us |
+---------------------------------+----------+----------+----------+----------+----------+
| Servo phase margin, fast_cold   | 67.5 deg | 68.0 deg | 69.2 deg | 69.5 deg | 69.5 deg |
+---------------------------------+----------+----------+----------+----------+----------+

The 0155eb7 column is the earlier record of that commit and was not rerun. No mismatch sample, other corner or other bench was run on these
commits, and neither was the whole ``signoff run signoff/gerlna.toml``.

At 86165a7 the core is 247.8 um of MIM row (four 60 um units) and 42.4 um of trunks wide. Of its height,
130 um holds the servo compensation and filter capacitors with the bias and Mb2 rows beneath, of which about
13 um above the Mb2 row is unused, and 207 um holds the signal path: the Cc2 and Cc3 fields (68.7 um each),
the M2 row (13 um), the inverter and Rf row (27 um) and the M3 and M2b row (28.6 um). The 0.10 mm2 stretch
row is met with 2.3% to spare. A further cut would need rows beneath the Cc2 and Cc3 fields, which puts
wiring under g2 and g3, or ports on more than one edge, so that the 17 port trunks no longer run the full
height and more inner nets can share their columns.

Floorplan with the power-down pin
---------------------------------

The power-down pin (commit aa65193) added 60 transistors, two 120 um rhigh units and the 55 um delay
capacitor. Drawn into the rows of the half-current core (commit 9fddece), the core was 293.4 um by 360.2 um
and missed the 0.10 mm2 stretch row. The delay capacitor, placed with the filter capacitors, made their row
5 um taller and, as its sixth unit, 267.2 um wide against 247.8 um for the MIM rows; it reaches over the
first trunk columns, which below the signal rows carry only vss and bias nets, with both its pads at its left
end, so the row sets no width. The wake logic, the bias switches and the power-on divider overflowed the
filter plates by 8.3 um. The switches added tracks to the g2, inverter and g3 channels (4.5, 2.8 and
2.1 um, and the 10 um fingers of the inverter's PMOS switch 0.8 um of row), and four trunk columns (3.2 um).

At commit fe494b5 quiet channel tracks stand 0.3 um apart instead of 0.4 um, rows 0.5 um from their channels
instead of 0.8 um, and quiet trunks are 0.3 um wide at 0.3 um, while the trunks that carry a current from row
to row keep 0.4 um. Every spacing stays above the 0.24 um of wide metal, and the signal nets keep their
2.4 um. A supply net that reaches only ties in a row takes a plain track there (vdd in the M2 row, for the
well of the PMOS gate on g2), and the divider lies beneath the compensation plates.

Each figure is from ``signoff run signoff/gerlna_core.toml`` at its commit, which ended SIGNOFF PASS with the
cc2_on_in fault caught; ``signoff run signoff/gerlna_top.toml`` passed at the same commits. The wiring
capacitance is from the extraction of that run (``build/signoff/gerlna_core/netlists/gerlna_core.spice``):
X is that of in, fb and cin to every net but each other, as the top joins them, and Y that of y and ain.

+---------+----------------+------------+---------+---------+---------+---------+---------+
| Commit  | Size (um)      | Area (um2) | in (fF) | fb (fF) | y (fF)  | X (fF)  | Y (fF)  |
+=========+================+============+=========+=========+=========+=========+=========+
| dd496c9 | 290.2 x 336.7  | 97,722     | 36.3    | 27.8    | 35.3    | 102.5   | 83.6    |
+---------+----------------+------------+---------+---------+---------+---------+---------+
| 9fddece | 293.4 x 360.2  | 105,689    | 36.9    | 31.6    | 41.3    | 106.4   | 89.6    |
+---------+----------------+------------+---------+---------+---------+---------+---------+
| fe494b5 | 289.9 x 342.7  | 99,352     | 36.1    | 30.7    | 40.6    | 104.5   | 88.7    |
+---------+----------------+------------+---------+---------+---------+---------+---------+

Most of what X and Y gained at fe494b5 is the gate across Rf: fb to y rose from 1.0 to 2.9 fF, X carries
1.6 fF to pulse and pulse_b and Y 1.0 fF to pulse_b. The inverter's sources meet their switches on one
Metal2 bar and take no track. Rf is drawn with its fb end towards the trunks and the gate beyond it, so the
fb track is 8 um shorter than before, while the in and y tracks are 21 um longer, as the row holds the PMOS
switch and the gate. y carries 5.4 fF to the two source nets, where it met vdd and vss before. The output DC
level (``core_op``, slow_hot) reads 0.4347 V at both commits against 0.4358 V at dd496c9; no other bench was
run on them.

After the switch sizes below were settled (commits 3e70b8f to 02405b7) the core is 289.2 um by 342.7 um,
99,112 um2, and both configurations still end SIGNOFF PASS.

Power-down and a fast wake
--------------------------

A low on ``en`` powers the macro down. The trim pins stay driven by the chip and the DAC is static, so a wake
returns at the held code with nothing to restore. ``lna_wake`` buffers ``en`` into ``on`` and ``off`` and into
``off_late``, which rises 90 to 270 ns after ``off`` and falls 50 to 90 ns after it (schematic, gate stress
going to sleep below), and makes the wake pulse. Every switch sits in the block that it acts on.

+-------------+--------------------------------------------------+-----------------------------------------+
| Block       | Power-down (``off`` high)                        | Wake pulse (``pulse`` high)             |
+=============+==================================================+=========================================+
| lna_match   | series switches above Mp1 and below Mn1 open,    | gate across Rf                          |
|             | so X and Y float on their capacitors             |                                         |
+-------------+--------------------------------------------------+-----------------------------------------+
| lna_cancel  | g2 (on ``off_late``) and vcas to vss, gb2 and    | gates across Rb2, Rfb and Rfs           |
|             | gbs to vdd                                       |                                         |
+-------------+--------------------------------------------------+-----------------------------------------+
| lna_adder   | g3 to vss (on ``off_late``)                      | gate across Rb3                         |
+-------------+--------------------------------------------------+-----------------------------------------+
| lna_bias    | iref opened from its diode; iref_gate, vbn2 and  | gate across the cascode filter; servo   |
|             | vg3 to vss; pbias and vbp2 to vdd; servo output  | output held by the preset               |
|             | opened from vbs                                  |                                         |
+-------------+--------------------------------------------------+-----------------------------------------+

The pulse follows a level. While ``en`` is low, or while the power-on detector holds (vdd/2 below the
threshold of its sense device, near 0.8 V), a 4 um PMOS holds the 55 um delay capacitor at vdd and the
detector node is cleared. Once released, a 1 um by 16 um copy of a reference finger discharges the capacitor
at about 0.4 uA, and the pulse ends when a PMOS at a 1.7 uA mirrored load fires, so the length follows the
reference current and a threshold voltage rather than the supply. The pulse lasts 4.5 us at tt and 5.2 us at
slow_cold on the schematic, long enough for X to come within about 2.5 mV of its operating point from
0.4 V away.

The servo is preset during the pulse rather than held through the sleep. Its output is tied to the gate of a
1:48 copy of Mbs, fed from a 4 um copy of an M2 finger on vbn2, so the preset follows the code as the servo
share does. With a fixed preset for mid-code the wake at tt from a rail took 10.8 us at code 0, against
7.3 us with the code-following one (``benches/wake.py`` run by hand on the schematic, before and after
the change of commit a93c2fc). While the preset holds it, the servo loop's gain stays under -7.4 dB at every frequency (a
copy of the ``servo`` deck with the delay node held at vdd, schematic, tt, slow_cold and fast_cold), so there
is no second stability case.

The wake bench starts every run from a sleep of 2 us, with X 0.4 V above or below its operating point and
every other net of the macro at one rail by ``.ic``, at codes 0 and 15; the sleep lets each power-down switch
pull its node before ``en`` rises. The wake time is the latest entry of X, out, vbs, vbn2, vcas, vbp2, vg3,
iref_gate, pbias, g2, g3, gb2 and gbs into 1% of their final values. Y is left out: it carries X's error
times the inverter's gain and reaches out only through Cc3. Every bench that toggles ``en`` drives iref from
a PMOS mirror on the chip's always-on supply (``benches/reference.spi``).

Current back through the servo's input pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut drew 6.6 uA at tt with ``en`` low (scratch deck on the schematic, before commit aa65193). The
pull-up on the Mbs gate drove a current through rfs into vbs, the servo output, and from there back through
the input pair, whose gates sat near vss with out, into the mirror diode. The servo output now reaches vbs
through a gate that opens in power-down, and the off current fell to 27 nA at tt and 1.08 uA at ff, 1.32 V,
85 C (``offcurrent`` bench on the schematic, same working tree). The planted fault ``servo_gate_tied_on``
puts this slip back, and the ``off_current`` row reads 3.7 uA at slow_cold and 6.8 uA at slow_hot on the
patched schematic (``signoff sim signoff/gerlna.toml offcurrent --schematic``, commit a93c2fc).

Inverter switches and the input match
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With each series switch at a tenth of 1/gm of its device (20 um NMOS, 60 um PMOS, about 40 ohm), the lost
gm1 raised S11 at slow_hot from -13.20 to -12.42 dB on the schematic, while removing the gate across Rf moved
it by 0.02 dB only (``lna`` bench at slow_hot, ``--schematic``, commits dd496c9 and a93c2fc and scratch copies
of the latter). The switches are now four times wider (80 um and 240 um, about 10 ohm), which gave -13.06 dB
and costs a few microns of the inverter row. On the extraction at commit 02405b7 S11 is -10.73 dB at
slow_cold against -11.46 dB at commit 86165a7, the model bench's block figures there give gm1 = 2.65 mS and
C_X = 1.50 pF (2.71 mS and 1.48 pF at commit f906a46), and at commit 3e70b8f the least gain at slow_hot
is 16.45 dB against 16.48 dB (``signoff sim signoff/gerlna.toml BENCH --corner CORNER --samples 0``).

The leakage of the open switches at 85 C shifts the nets that they hang on by very little. On the schematic
at ff, 1.32 V, 85 C (operating point at mid-code), g2 sits 45 uV below vbn2, g3 69 uV below vg3, gbs 0.3 mV
above vbs and gb2 0.95 mV above vbp2; the last two are inside the servo loop, which takes them up.

The open switches' capacitance, read from the kit models' operating point of each switch with its gate at
the rail that holds it open (scratch deck, tt, 27 C, terminals at 0.55 V and 0.45 V), is overlap plus drain
junction: 4.5 fF and 2.6 fF for the 8 um NMOS across Rf, 3.4 fF and 2.3 fF for the PMOS beside it, so the
gate adds about 13 fF at X, inside the 20 fF that the plan allows, and as much at Y. That is 0.9% of C_X, and the model bench read C_X = 1.50 pF at
slow_cold at commit 02405b7 against 1.48 pF at commit f906a46, before the switches. A 1 um switch adds 0.9 fF (NMOS) or 0.7 fF (PMOS); g2
carries three of them, 2.5 fF beside Cc2 and M2's gate. The series switches in the inverter sit at the
sources of Mn1 and Mp1, not at X, and act through the 10 ohm of each, which the S11 figures above include.
In the noise budget the switches add each its channel's thermal noise only while on: 10 ohm in series with the
source of an inverter device adds about R gm / gamma of its noise power, at most 3% with gm1 = 2.65 mS, and
the release runs before and after the power-down pin give the same worst noise figure, 1.589 dB (table below).
The offset budget takes the leakage shifts above.

Attempts at the 5 us wake
~~~~~~~~~~~~~~~~~~~~~~~~~

Every figure is from ``signoff sim signoff/gerlna.toml wake --corner CORNER --schematic`` on a copy of commit
ed3d78b with the one change named.

+------------------------------------------+---------------+--------------------+--------------------+
| Attempt                                  | Pulse, tt     | Wake, tt           | Wake, slow_cold    |
+==========================================+===============+====================+====================+
| As designed (2 um gate across Rf)        | 4.5 us        | 6.76 us            | 10.47 us           |
+------------------------------------------+---------------+--------------------+--------------------+
| Delay capacitor 40 um instead of 55 um   | about 2.4 us  | 9.08 us            | 13.89 us           |
+------------------------------------------+---------------+--------------------+--------------------+
| Gate across Rf 8 um instead of 2 um      | 4.5 us        | 6.63 us            | 8.91 us            |
+------------------------------------------+---------------+--------------------+--------------------+

The second attempt's pulse is scaled from the capacitance and was not read. The third is kept (commit
02405b7), for 0.17 dB of S11 at slow_cold on the extraction (``lna`` bench, against commit 3e70b8f). A shorter pulse
makes the wake longer, because X is then 7 to 12 mV off when Rb2 opens, and g2 follows X through Cc2, so
out moves and the servo settles again. X itself needs about 7 time constants of (Rs + 1/gm1) x 1 nF to come
from 0.4 V to within the fraction of a millivolt that keeps out within 1%, some 6 us at the slow corners, so
the wake_fast stretch row is out of reach while X wakes from a long sleep through the electrode capacitor.

Three benches after the pin change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first release run of the power-down design (``make signoff RELEASE=1`` at commit fb53009) failed the
``dac_headroom`` row with -49.2 mV at slow_cold, against 131.3 mV before. The ``dachead`` bench biases its
unit-sized reference device from the units' gate net, and that net had been the iref pin. The pin now reaches
the diode through the series switch, 20 mV above the gate net, so the reference carried more current than a
unit and its knee read high. The reference now takes ``xdut.xcore.iref_gate``, and the row reads 134.8 mV at
slow_cold and 63.7 mV at slow_hot (``signoff sim signoff/gerlna.toml dachead``, extracted, commit fb53009 with
the fix). The same run voided the ``match_headroom`` stretch row, because its deck instantiates lna_match with
the old pins. It now ties the switches on and the wake gate off, as when awake, and reads -325.2 mV at
slow_cold on the schematic (-321.2 mV before, the series switches' drop).

A third stop showed at the crossings (``make crossings`` at commit 5d1627c). The ``enable`` bench at ss,
1.32 V, -20 C with rppd and MIM high stopped at 7.40 us, as the wake pulse ended after the 300 ns low, with a
time step too small and ngspice naming the chip reference's diode. A 1 pF on that diode's gate line let that
run through, but the ``wake`` bench at the same crossing then stopped in the same way at 7.13 us, and the whole
CI run of commit 192bd3f stopped the ``wake`` bench at slow_cold at 7.32 us, each as the pulse ended. Run by
hand from the decks (ngspice 45, extraction), the stops kept their times with itl4=100 or with vntol moved by
1%, so Newton's iterations were not short and the node voltages were not the limit. With abstol, the current
tolerance, at 3 pA or 10 pA instead of 1 pA, each of the three decks ran to its end. Nothing in the waves
before a stop moves fast: the detector node rises over some 250 ns and the reference diode holds within 1 uV.
So some device current there does not settle to 1 pA, which the time step cannot mend. The wake
transients (``wake``, ``enable`` and ``wakecancel``) now run with abstol at 10 pA, far below every current
that they read, and the chip reference has its bare diode again. At the four locked corners the wake and
wake-sequence figures moved by under 0.003 us, the gain step after the wake by under 0.02 dB and the held-code
rejection change by under 0.001 dB against the release run at 75ca320 (``signoff sim
signoff/gerlna.toml BENCH --corner CORNER``, extracted, commit 50f1a81), and every crossing now runs through
(the crossings record).

Gate stress at a wake
~~~~~~~~~~~~~~~~~~~~~

The kit rates the sg13_lv devices for at most 1.65 V from gate to source (SG13G2 Process Specification,
Process Control Parameters), and the power-down design broke that at every wake from a long sleep. Asleep, X
and Y float together through Rf, and leakage lifts them to 0.90 to 1.15 V over the corners against about
0.55 V awake. When ``en`` rose, the inverter pulled Y down by up to 0.9 V within 2 ns, and Cc3 carried the
step onto g3, which its 1 um power-down switch had just released. g3 and vg3 swung up to 0.99 V below vss
while M3's drain sat on vdd, and Cc2 did the same to g2 and vbn2 with X held at vdd. The wake bench now
judges the gate-to-source and gate-to-drain voltage of every transistor of the macro through each wake
(``gate_stress`` row), and the ``enable`` bench through its short lows and power-ups
(``gate_stress_sequences``). On the extraction of commit a6d8814 ``gate_stress`` read 2.13 V at tt, 2.00 V at
slow_hot, 2.11 V at slow_cold and 2.31 V at fast_cold, each at M3 from g3 to its drain about 2 ns after ``en``
rose (``signoff sim signoff/gerlna.toml wake --corner CORNER``).

The switches on g2 and g3 now take ``off_late`` and hold their gates at vss while X and Y move. The hold
alone was not enough, because a 1 um switch cannot sink Cc3's current while Y falls. In scratch copies of the
schematic at fast_cold, code 10, with X held at vdd through the sleep, g3 fell to these lows:

+-----------------------------+------------------+------------+
| g3 switch                   | Released after   | g3, lowest |
+=============================+==================+============+
| 1 um, on ``off`` (as was)   | 1 ns             | -0.94 V    |
+-----------------------------+------------------+------------+
| 20 um, on ``off``           | 1 ns             | -0.58 V    |
+-----------------------------+------------------+------------+
| 1 um, released late         | 28 ns            | -0.94 V    |
+-----------------------------+------------------+------------+
| 4 um, released late         | 30 ns            | -0.45 V    |
+-----------------------------+------------------+------------+
| 10 um, released late        | 35 ns            | -0.21 V    |
+-----------------------------+------------------+------------+
| 10 um, released late        | 147 ns           | -0.21 V    |
+-----------------------------+------------------+------------+
| 20 um, released late        | 35 ns            | -0.11 V    |
+-----------------------------+------------------+------------+
| 40 um, released late        | 43 ns            | -0.06 V    |
+-----------------------------+------------------+------------+

Once the release comes after Y's step, its delay no longer matters, and the width sets what is left. The g3
switch is 40 um and the g2 switch, whose gate sees the smaller step of X, 20 um. ``off_late`` falls as a
0.5 um by 10 um finger discharges a 7 um square MOS capacitor (its rise going to sleep is in the next section).
In the first drawing the two switches shared their groups with the wake gates, and centred on
their 5 um fingers the well tie of each group grew a well large enough for the kit to generate a buried layer,
which failed NBL.a. They now have groups of their own. The switches carry no DC current, only the charge of
Cc2 and Cc3 at a wake (about 20 pC for Cc3, within nanoseconds), and ``off_late`` only gate charge, so no
trunk carries more current than before and the current-density note below stands as it was.

On the extraction (``signoff run signoff/gerlna.toml --release`` at commit b9c9155) ``gate_stress`` reads
1.36 V at tt, 1.31 V at slow_hot, 1.34 V at slow_cold and 1.56 V at fast_cold. From the sleep's own
operating point and with X held at either rail it reads at most 1.49 V (fast_cold, the power-on detector's
sense device from por_mid to hold). The largest figure comes from the wake row's start with every net at vdd,
where the servo tail's gate pbias lies 1.56 V from the tail as ``en`` rises; the gate stress of those states
counts from that moment, since before it the nets relax from a start that no chip holds.
``gate_stress_sequences`` reads 1.49, 1.42, 1.52 and 1.61 V at the same corners. Its largest is the PMOS of
the gate across Rf, from pulse_b to Y, as ``en`` falls at fast_cold. Going to sleep, the wide g3 switch pulls
g3 to vss faster than Rf brings the floating Y back, so Cc3 takes Y below vss for a moment. On the extraction
of a6d8814 the bench's largest figure there, 1.607 V, came at another gate as ``en`` rose again after its
short low. At the crossing slow_cold_high that sleep entry read 1.665 V, which the next section mends. The
wake row reads 6.14 to 9.18 us against 5.96 to 9.00 us before.
The wider switches and the redrawn rows cost 0.48 dB of S11 at slow_cold (-10.25 dB against -10.73 dB in the
release run at a1a74d6), the two not separated, and the off current at fast_cold rose to 0.115 uA from
0.019 uA in the release run at 75ca320.

On an intermediate drawing the wake bench stopped once, at slow_cold, with a time step too small at 7.32 us,
as the pulse ended, naming the chip reference's diode as in the stops above. The same deck ran through with
a longest step of 50 ns or 20 ns, with abstol at 1 pA, with iref from an ideal source, or with ``en`` rising
0.1 us earlier or later, and the drawing that landed runs through at the four locked corners. At the crossing
slow_fast_passives it stopped in the same way at the pulse's end (the crossings record). Its cause is not
found.

Inner node of the pulse gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The new switches changed the order of the mismatch draws, and ``make plots`` at commit 47f2f0d stopped the
``cancel`` bench at fast_cold sample 4 on its nodeset check: the deck found the node between the two NMOS of
the pulse gate at 1.17582 V with its nodesets against 1.17571 V without. With ``det_b`` at the foot of that
stack, the node had no DC path once the pulse ended and sat where subthreshold leakage left it, about a
threshold under vdd, so any solution within some 100 uV was as good as another. ``on`` now drives the foot
device, so the node is at vss whenever ``en`` is high, and the gate's logic is unchanged. The same sample then
ran through (``signoff sim signoff/gerlna.toml cancel --corner fast_cold``, extracted, commit b9c9155).

Gate stress going to sleep
~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss, 1.32 V, -20 C with rppd and MIM at wcs, a crossing that no locked corner covers, every entry into sleep
put 1.665 V from pulse_b to Y on the PMOS of the gate across Rf, against the kit's 1.65 V. When ``en`` fell,
the inverter let Y float while ``off_late`` rose with ``off``, and the 40 um g3 switch pulled g3 from its
level to vss within a few nanoseconds. Cc3 carried that fall onto Y, which went to -0.34 V, and Rf brings Y
back only over about Rf times Cc3, 130 ns. The 1 um switch of the earlier design had pulled g3 slowly enough
for Rf to hold Y. The ``sleepentry`` bench judges every transistor as ``en`` falls on the settled macro at
codes 0, 15 and the held code, and ``signoff/gerlna_sleep.toml`` holds it at that crossing
(``gate_stress_sleep_entry`` row). It read 1.6647 V on the extraction at commit e8b64e7, about 5 ns after
``en`` fell (``signoff sim signoff/gerlna_sleep.toml sleepentry --corner slow_cold_high``).

The switches need their width at a wake only, so ``off_late`` now rises slowly. Going to sleep, g3 first falls
through Rb3 towards vg3, which its own switch has pulled to vss, and the switches close on what is left.
Scratch copies of the schematic netlists of e8b64e7, with only the pull-up changed, at the same crossing,
code 10, found the form of the pull-up (``en`` falling
on the settled macro, a 2 us record):

+----------------------------------------------------------+-------------+---------+---------------------------+
| Pull-up of ``off_late``                                  | Step of     | Y,      | Largest gate voltage      |
|                                                          | ``off_late``| lowest  |                           |
+==========================================================+=============+=========+===========================+
| 1 um PMOS on ``on`` (as was)                             | to vdd      | -0.35 V | 1.668 V, test gate PMOS,  |
|                                                          |             |         | en_b to Y                 |
+----------------------------------------------------------+-------------+---------+---------------------------+
| 0.5 by 40 um PMOS on ``on``                              | -0.50 V     | +0.14 V | 1.945 V, g3 switch, gate  |
|                                                          |             |         | to drain                  |
+----------------------------------------------------------+-------------+---------+---------------------------+
| short switch on ``on``, then 0.5 by 20 um PMOS, gate on  | -0.11 V     | -0.01 V | 1.542 V, g3 switch        |
| vss, to ``off_late``; short switch at the NMOS's foot    |             |         |                           |
+----------------------------------------------------------+-------------+---------+---------------------------+
| the same with 0.5 by 40 um                               | -0.26 V     | +0.15 V | 1.659 V, g3 switch        |
+----------------------------------------------------------+-------------+---------+---------------------------+
| 0.5 by 20 um PMOS, gate on vss, from vdd, then the short | +0.15 V     | -0.01 V | 1.440 V, pulse gate's     |
| switch to ``off_late``; short switch at the NMOS's foot  |             |         | detector inverter, det to |
| (kept)                                                   |             |         | det_b, as ``en`` falls    |
+----------------------------------------------------------+-------------+---------+---------------------------+

A long device whose gate swings, or whose channel forms as the step comes, moves ``off_late`` while it sits
near vss, where its MOS capacitor holds little charge: the long NMOS's gate charge as ``on`` fell, and the long
PMOS's channel charge as it turned on. With each long device's gate on a rail and each switch between it and
the rest, ``off_late`` steps up by some 0.15 V and then rises through 0.4 V 90 to 270 ns after ``en`` falls,
and falls through it 50 to 90 ns after ``en`` rises (scratch transients of the schematic netlists of b7d9ee0, outside the project's benches, with ngspice's default tolerances, at the four locked corners and the
crossing, code 10). A
0.15 um wide PMOS of 10 um would have kept the wake row's width, but the drawing cannot contact a diffusion
that narrow, and at 20 um the wake row would have made the core 311.5 um wide. The PMOS and its switch stand
in a group of their own in the M3 row. The core is 289.2 by 345.1 um, 99,794 um2 (``core_area`` row,
extracted, against 100,000 um2). The new devices carry only gate charge, so no trunk's current changes.

On the extraction (``signoff run signoff/gerlna.toml --release`` at commit b7d9ee0, SIGNOFF PASS)
``gate_stress`` reads 1.39, 1.32, 1.34 and 1.56 V at tt, slow_hot, slow_cold and fast_cold, and
``gate_stress_sequences`` 1.39, 1.32, 1.32 and 1.52 V against 1.49, 1.42, 1.52 and 1.61 V at b9c9155. The
sleep entry alone reads 1.28, 1.21, 1.21 and 1.40 V at those corners (``benches/sleepentry.py`` run with each
corner's header and extracted netlist from ``signoff sim``, on the tree of b7d9ee0) and 1.407 V at
slow_cold_high (``signoff run signoff/gerlna_sleep.toml``), where its largest is now the reset inverter's edge
against vss. Through the wakes and short lows the largest figure at most corners is now the long NMOS of
``off_late``'s pull-down, whose gate is on vdd, as ``off_late`` dips up to 0.2 V below vss when the pulse
ends: in the extraction its trunk has 70 fF to the trunk of ``pulse`` beside it, and the schematic holds it
within 1 mV. The NMOS of the pull-down had its gate on ``on``, high while awake, before.

The wake row reads 5.66 to 8.54 us against 6.14 to 9.18 us at b9c9155, a change whose cause was not
separated, and wake_sequences 8.05 to 10.86 us. The new devices reorder the mismatch draws, so the sampled
rows moved: held_cancellation's worst sample reads 26.49 dB against 24.70 dB, cancellation 29.49 dB against
29.02 dB, nf_mismatch 1.620 dB against 1.633 dB, servo_share 0.266 mA against 0.261 mA and bias_match 3.27%
against 3.05%. Start-up reads at most 8.72 us against 8.93 us, wake_gain 0.089 dB against 0.113 dB, and the
off current at fast_cold 0.105 uA against 0.115 uA. Every other row's worst figure moved by under 0.01 dB,
0.03 degrees, 0.01 us, 0.01 mV, 0.001 mS or 0.003 per mW, and every row holds where it held. At ff, 1.32 V, 85 C the off current reads
1.53 uA against 1.59 uA (``signoff run signoff/gerlna_leakage.toml`` at b7d9ee0).

With this change two benches stop on the schematic at fast_cold, though every extracted run goes through
(the release run and CI above). The ``enable`` bench's 20 us supply ramp stops with a time step too small at
15.43 us, naming the chip reference's diode, as the detector node crosses its inverter's threshold to end the
pulse, where the stops of the sections on the three benches after the pin change and on gate stress at a wake
came; the same deck run to 15.5 us in place of 45 us goes through. The ``wake`` bench's tone run stops at its own last point, 7.8947 us, naming vdd's branch; run
from the same deck with its end 4e-18 s earlier or 3e-15 s later, it goes through. Neither cause is found.
On the schematic before the change both benches ran through at fast_cold (``signoff sim signoff/gerlna.toml
wake --corner fast_cold --schematic`` and the same for ``enable``, at e8b64e7 and at b7d9ee0). On the schematic
at slow_cold_high with the sign-off's reltol of 1e-4, the operating point of the macro asleep (``en`` low from
the start) fails before and after the change: gmin and source stepping fail, the resistor models warn of
voltages beyond their vmax, and every node ends at NaN. The extraction converges there.

Figures of the power-down release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both columns are the worst value of each row over its corners and samples on the extracted core, from
``signoff run signoff/gerlna.toml --release`` at commit 3d02396 (before the power-down pin) and at commit
75ca320.

+--------------------+----------------+----------------+
| Row                | 3d02396        | 75ca320        |
+====================+================+================+
| gain               | 16.49 dB       | 16.44 dB       |
+--------------------+----------------+----------------+
| nf                 | 1.589 dB       | 1.589 dB       |
+--------------------+----------------+----------------+
| s11                | -11.50 dB      | -10.73 dB      |
+--------------------+----------------+----------------+
| supply_current     | 2.645 mA       | 2.642 mA       |
+--------------------+----------------+----------------+
| cancellation       | 29.02 dB       | 29.05 dB       |
+--------------------+----------------+----------------+
| held_cancellation  | 25.73 dB       | 25.14 dB       |
+--------------------+----------------+----------------+
| startup            | 17.92 us       | 8.86 us        |
+--------------------+----------------+----------------+
| servo_stability    | 69.96 deg      | 69.19 deg      |
+--------------------+----------------+----------------+
| stability          | 78.47 deg      | 77.17 deg      |
+--------------------+----------------+----------------+
| bias_match         | 0.0213         | 0.0331         |
+--------------------+----------------+----------------+
| dac_headroom       | 62.9 mV        | 63.7 mV        |
+--------------------+----------------+----------------+
| core_area          | 97,722 um2     | 99,112 um2     |
+--------------------+----------------+----------------+

S11 lost 0.77 dB at slow_cold, through the lower gm1 and the gate across Rf (notes above). bias_match rose
from 2.13% to 3.31% against 3.5%. Its two gm figures spread about as before (gm2 1.83% and 2.17%, gm3 2.24%
and 2.02% of their means), but in this draw they no longer move together. Every device added to the netlist
changes the order of the mismatch draws, so the 20 samples are new ones, and a sigma from 20 samples spreads by
about 16%. On the half-current design alone the estimate read 3.10% at commit c7bcb41 and 2.13% at commit
3d02396. No run has separated a design cause from the draw.

Metal current density
~~~~~~~~~~~~~~~~~~~~~

Reading the drawn core against the kit's current-density table (process specification, Maximum Current
Densities: Metal2 to Metal5 2 mA per um of width, a via 0.4 mA) shows that the d2 trunk is 0.4 um of Metal3
and the out trunk 1.2 um, while I(M2) is 1.9 mA at code 8 and 2.6 mA at code 15, and the Metal2 source and
drain bars of M2's pieces are 0.4 um. These predate the power-down revision. The extraction holds
capacitance only, so no bench sees the drop along them, and no check of this project measures current
density. It is open work for the layout.

Compression at 30 MHz
---------------------

A 30 MHz tone compresses the gain by 1 dB at 37.4 to 44.7 mV peak EMF on the extracted core (43.4, 42.9, 37.4
and 44.7 mV at tt, slow_hot, slow_cold and fast_cold, ``signoff run signoff/gerlna.toml --release`` at commit
b9c9155), so the project's stretch row ``compression`` (at least 50 mV) is missed at every locked corner. The
``largesignal`` bench finds the point by two tones beyond its 20 mV one, each placed from the drops so far and
the last interpolated, which lands within 0.04 mV of the 11-level sweep of ``make characterise`` at
commit d9a6715 at every corner.

Every tone but the 2 mV reference is read over 30 periods from 6 us after it starts. A tone that compresses
the gain also moves out's DC servo and the coupling networks, for some 4 us. Until commit 47f2f0d both
benches read each gain from 1 us, before they had settled, and gave 43.2 to 52.2 mV, 1.5 to 9.3 mV above the
settled figures. One 10 us run a level, read in windows of 30 periods from each start (extraction of the tree
of commit 956d79c, production code, 0.8 ns longest step, scratch copy of the ``largesignal`` bench's tone):

+---------------------------+-----------+-----------+-----------+-----------+-----------+
| Gain from the EMF         | From 1 us | From 2 us | From 4 us | From 6 us | From 8 us |
+===========================+===========+===========+===========+===========+===========+
| tt, code 8, 2 mV          | 19.638 dB | 19.638 dB | 19.638 dB | 19.638 dB | 19.638 dB |
+---------------------------+-----------+-----------+-----------+-----------+-----------+
| tt, code 8, 50 mV         | 18.539 dB | 18.372 dB | 18.284 dB | 18.273 dB | 18.271 dB |
+---------------------------+-----------+-----------+-----------+-----------+-----------+
| slow_cold, code 10, 50 mV | 18.955 dB | 18.786 dB | 18.658 dB | 18.632 dB | 18.627 dB |
+---------------------------+-----------+-----------+-----------+-----------+-----------+

The 2 mV tone read 20.454 to 20.456 dB in every window at slow_cold, so it keeps its short run. Against a
0.4 ns longest step the 0.8 ns one moved the 2 mV and 50 mV gains at tt by 0.004 dB alike. The bench now takes
about 360 s of CPU a corner against about 140 s (``/usr/bin/time -v signoff sim signoff/gerlna.toml
largesignal`` at tt and slow_cold on the tree of commit 47f2f0d, other runs sharing the machine). The 20 mV
``large_signal`` row reads 0.095 to 0.162 dB, against 0.019 to 0.113 dB from the early reads (release run at
a1a74d6). ``make characterise`` at commit b9c9155 lost its compression runs, whose
11 tones of 7 us each outran signoff's 30-minute limit for a run on the loaded machine and were stopped. The
characterisation's compression bench now has a 120-minute limit (commit d9a6715).

The cause is the follower M3. In a scratch transient of the schematic at tt and code 8, at 47.1 mV, which the
early read took for the 1 dB point there, with the device currents and d2 saved:

.. list-table::
   :header-rows: 1

   * - EMF, peak
     - I(M3)
     - I(M2)
     - d2
     - out
   * - at rest
     - 0.115 mA
     - 1.84 mA
     - 0.234 V
     - 0.488 V
   * - 20 mV
     - 0.008 to 0.323 mA
     - 1.60 to 2.08 mA
     - 0.202 to 0.260 V
     - 0.305 to 0.699 V
   * - 47.1 mV
     - 0.0001 to 0.483 mA
     - 1.29 to 2.21 mA
     - 0.106 to 0.290 V
     - 0.139 to 0.947 V

The follower's signal current, gm3 (vy - vout) less gmb3 vout, is about 8 mS times the EMF, so on the
falling peaks of out it nearly reaches the 0.115 mA at rest by 20 mV and M3 cuts off by 47.1 mV, where its
mean current has risen by 85%. d2 falls to 0.11 V at the same time, which takes M2 and its cascode toward
triode next. The two causes were not separated. The limit scales as I(M3)/gm3, so it would take M3 at a lower
gm/Id with more current, at the same gm3 so that the trim law holds, and d2 would need more room as well. The
supply_budget row leaves 0.16 mA (2.64 mA against 2.8 mA), and no attempt has been made, so the row stands in
``signoff/pending``.

The third-order intercept (two tones at 29 and 31 MHz, 2.5, 5 and 10 mV each, ``make characterise`` at commit
d9a6715) is 91 to 100 mV peak EMF a tone at tt, slow_hot and fast_cold, and 56 mV at slow_cold, where the
product grows at 2.93 dB/dB over the three levels as the same cut-off sets in.

CPU time of the models configuration
------------------------------------

``signoff run signoff/gerlna.toml`` took 92.3 CPU-minutes on this 8-core machine at dd496c9 and 45.9 at
55ea7fc (``/usr/bin/time -v signoff run signoff/gerlna.toml -j 1``, both ending SIGNOFF PASS, run side by side
on the same quiet machine). No limit, sample count, corner or figure's definition changed. Four commits:

- e8ee25d, nodesets. Every operating point of the extraction needed dynamic gmin stepping from ngspice's start
  of zeros, about 430 Newton iterations and 0.9 s of CPU at tt, and ngspice starts every AC, noise and transient
  analysis from zeros again. ``Amplifier`` (and so ``Blocks``) now opens a first session of the same deck, takes
  its operating point at code 8 and at code 7, and gives the working session a ``.nodeset`` on each node that
  flipping the four trim bits moves by 0.1 V or less. Every analysis of the ``cancel`` bench at tt then
  converged directly in 13 to 24 iterations. Nodesets on every node failed: held at the wrong rail, the trim
  pins, their logic and the DAC unit drains (moved by 0.46 to 1.2 V, against 14 mV at most for any other node)
  sent Newton astray at codes 0, 4, 6 and 7, and gmin stepping then took up to 850 iterations. The working
  session's first operating point must meet the first session's within 10 uV on every node, since both must
  hold one mismatch sample. KLU (410 iterations), ``noopiter`` (474) and ``gminsteps=0`` (source stepping,
  207 iterations once and 520 the next time, to a point 2.5 uV away at out) did not help.
- bdef14e, the function bench's reference search reads each code by AC at 30 MHz with every pin held
  (``Macro.code_response``), through a 0 A current source beside rinj, instead of six captures of 0.8 us
  (172 s of CPU at tt). A current source adds no row to the matrix and the macro deck gets no nodesets, so the
  powered-up transient is unchanged; the power-up still starts at the reference's code.
- e300a78, at the production condition (tt) the ``model`` bench takes the held block figures, code law,
  second search and its rejection from the production ones, which they repeated exactly.
- 55ea7fc, the ``largesignal`` tone transients run at a 0.4 ns longest step instead of 0.2 ns. Against
  0.2 ns the 20 mV and 2 mV gains moved by at most 0.0013 dB and their difference by at most 0.0004 dB at tt
  and fast_cold. The window stays: the 20 mV gain still falls by 0.04 to 0.05 dB from periods 20-50 to 30-60.

CPU time (user + system) of ``/usr/bin/time -v signoff sim signoff/gerlna.toml BENCH --corner CORNER
--samples 0`` (one run), which includes about 3 s of extraction and LVS. Before is dd496c9; after is 55ea7fc, except the
``largesignal`` runs, which were taken on the working tree that became 55ea7fc. Repeats of one run differed by
up to a third after the change (``cancel`` at slow_cold took 11.7 s and 16.4 s), so a single figure is rough.

==============  ============  ===========  ==========
Bench           Corner        Before (s)   After (s)
==============  ============  ===========  ==========
cancel          tt            16.4         10.8
cancel          slow_hot      18.8         11.2
cancel          slow_cold     28.4         16.4
cancel          fast_cold     27.7         13.2
job             tt            380.4        245.1
job             slow_hot      392.6        231.9
model           tt            127.9        19.1
model           slow_hot      119.6        26.5
largesignal     tt            142.1        91.1
largesignal     fast_cold     142.4        92.7
lna             tt            23.3         11.7
lna             slow_hot      17.5         10.0
==============  ============  ===========  ==========

The ``cancel`` bench with its 20 samples at slow_hot took 377.8 s of CPU before (``signoff sim ... cancel
--corner slow_hot -j 1``); in the two whole runs below the same 20 runs took 7.5 and 2.8 minutes by their
file times (doc/runtime.rst).

Figures, compared run by run between the two whole runs (116 runs of the five Python benches and every row's
value): every trim code, sign, null code and flag is the same. The largest moves are 0.0002 dB of rejection
(cancellation and held_cancellation, slow_hot sample 4, 30.2740 to 30.2738 dB), 0.0009 dB of gain and
0.0001 dB of noise figure in the ``lna`` bench (slow_hot sample 19), 1e-6 mA of servo share, 1e-7 dB of
model_agreement and, from the step, 0.0017 dB of the 20 mV gain and 0.0008 dB of large_signal (slow_cold,
0.0642 to 0.0650 dB). The ``model`` bench's own rejection of the modelled corner code moved by 0.006 dB
(slow_cold, 41.699 to 41.693 dB) and its ratio error by 0.0009 percentage points
(slow_hot); neither is a row. The ``job`` figures are unchanged at all four corners.
