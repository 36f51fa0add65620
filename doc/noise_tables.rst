Noise contributions at slow_hot
===============================

The tables give each source's share of the added noise and, in parentheses, its part of F - 1, grouped as in
the design notes' section "Noise of the bias network". Every figure is a schematic simulation at slow_hot.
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
-----------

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
--------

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
=====================================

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
----------------

At power-up X rises over about 6 us at slow_cold while the 1 nF electrode capacitor charges. g2 follows it
through Cc2 and overshoots vbn2 by about 0.1 V, by Rb2 Cc2 times the slope of X. M2 then pulls out down to
about 0.1 V, the servo runs to its limit, and its recovery sets the start-up time. So start-up grows with
Rb2 Cc2 (Rb2 doubled gave 21.5 us at slow_cold in a scratch copy), and at a fixed time constant only the
area of Cc2 lowers Rb2's noise, as 1/Cc2.

Cc2 doubled (commit fbb2a09, reverted by 804329c)
-------------------------------------------------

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
----------------------------------

Rfb is one rhigh unit 60 um long instead of 30 um. Its part at slow_hot fell from 0.766 to 0.423 and the
noise figure at 1 MHz by 0.1 dB at every corner, and the band figures moved by 0.01 dB at most. vbp2 reaches out both
through Mb2 and through the M2 replica, in opposite senses, so filtering the Mb2 path harder raised the
vbp2 diode's term from 0.103 to 0.178. Start-up limited it: a 90 um Rfb took slow_cold to 19.5 us. It adds
no MIM area.

Rb2 and Rb3 units at 35 um (commit e0d8eef, kept)
-------------------------------------------------

The Rb2 and Rb3 units are 35 um long instead of 30 um, so the two time constants stay equal. Rb2's part
at slow_hot fell from 5.137 to 4.432, the vbn2 terms fell with it, and the noise figure at 1 MHz fell by 0.3
to 0.5 dB at every corner. The band noise figure fell by up to 0.03 dB and S11 improved slightly. Start-up
limited it: slow_cold reached 17.8 us, and 37.5 um units gave 18.1 us. It adds no MIM area.

We also doubled the cascode filter resistor in a scratch copy on top of 68a16ed. The noise figure at 1 MHz at
slow_hot rose from 9.50 to 9.52 dB, and vcas became the last node to settle (17.6 us at slow_cold), so it was
left out.

Where the row stands
--------------------

At e0d8eef the noise figure at 1 MHz is 7.73, 9.03, 5.53 and 7.13 dB at tt, slow_hot, slow_cold and
fast_cold. At slow_hot Rb2 is still 4.432 of F - 1 = 6.99, and the other terms add up to 2.56 (M2 0.54, of
which 0.41 is flicker, Rfb 0.41, the reference mirror 0.30, Mbs 0.20, the M2 replica 0.19, the cascode filter
0.16, the inverter 0.15). With passives alone the row can't be met at slow_hot. Rb2's term would have to fall
by about ten times, which at the same start-up means about ten times Cc2 (some 0.13 mm2 more of MIM against a
core area row that is already over), and the terms of M2, the reference and the servo share would still have
to halve.

None of these figures comes from the extraction or from mismatch samples, and the other benches (``loop``,
``servo``, ``largesignal``, ``supply``, ``dachead``, the function bench) were not run on the kept changes.
The layout script still draws Rb2, Rb3 and Rfb 30 um long, so the layout must follow before the extracted
runs.
