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
