Design notes
============

Short records of what failed during design, its cause and the fix. Figures
are from the schematic at tt unless a note says otherwise; the scratch runs
named here were sizing runs with ideal bias sources, which are not part of
the project.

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

With out at 0.42 V and the M2 drain at 0.24 V, M2b works at 0.18 V and the
cascode's output conductance is 0.7 mS, the largest term after gm3 (``outg``
bench, ideal bias stand-in). Raising out towards 0.5 V gave 0.7 dB more gain
in the sizing runs; the output level is set by the bias block.

Bench faults
------------

- In an ngspice control section, ``>`` inside a ``let`` expression is read as
  output redirection, so the step figure of the ``loop`` bench vanished. The
  bench uses ``gt`` and ``lt``.
- After a second ``noise`` run the integrated-noise plot is current, so the
  ``canceltest`` bench sets the spectrum plot before it reads it.
