Noise and error model
=====================

``gerlna/model.py`` predicts the noise figure, gain, S11 and rejection of the macro from a handful of block
figures, so that records too long for the transistors (the trim yield over thousands of instances) can run on
it. It starts from equation (9) of Design of a Wideband LNA for Human Body Communication (section III),

    F = 1 + Rs/Rf + (1/Rs + 3/Rf + 2 Rs/Rf^2) ENF/gm2,

which holds for an ideal cancelling core at its null, and replaces each of its idealisations by a measured
figure of the extracted core.

Network
-------

X and Y are two nodes with the electrode (400 ohm and the 1 nF coupling capacitor) at X, Rf in parallel with
Cf between them, the inverter's gm1 from X into Y, and a shunt admittance at each. The output stage is the
short-circuit current i_out = gm3 v_y - gm2 v_x, into the admittance at out. Every noise source is referred
to the EMF through its own transfer to i_out, so the admittance at out cancels from the noise factor. In the
limit of equation (9) (no shunt at X or Y, no Cf, a real source, gm2/gm3 = 1 + Rf/Rs and white M2 and M3
noise only) the model gives equation (9) exactly, with any gm1.

Terms
-----

The noise factor is 1 plus the terms below, each a density at out over 4k T0 Rs |T_s|^2, where T_s is the
out current per volt of EMF.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Term
     - Source
     - From
   * - ``rf``
     - Rf's thermal current between X and Y
     - Rf from the matching stage's admittances
   * - ``m2_m3``
     - equation (9)'s ENF term, 4kT ENF (gm2 + gm3)
     - ENF of the matching stage's devices (below)
   * - ``residual``
     - the matching stage's noise at Y, gm3 Z_xy (A0 - gm2/gm3), zero at the null
     - the matching stage's short-circuit noise at Y
   * - ``bias``
     - Mb2 and Mbs, the white noise at out beyond M2 and M3
     - the output stage's short-circuit noise at out
   * - ``flicker``
     - the output stage's 1/f part
     - the same, at 10, 30 and 100 MHz
   * - ``gate_filters``
     - the bias gate filters behind Mb2 and Mbs, falling as 1/f^2
     - the same, less Rb2's direct share
   * - ``rb2``
     - Rb2 and the bias behind it, as a current into M2's gate node that reaches out directly
       (-gm2 i / jwCc2) and through Cc2 into X, where it acts like the signal
     - the short-circuit noise at cin, Cc2 and Cc2's gate side
   * - ``load``
     - the next stage's 5 kohm
     - the bench

The pins can't tell M2's channel noise from Mb2's, so ``m2_m3`` takes the white excess noise factor of the
matching stage's devices, which are of the same kind, and ``bias`` is the rest of the white noise at out.
The split moves nothing at the corner's own parameters; it sets only how the two terms scale with gm2 on a
mismatch instance.

The gain is |T_s| over the admittance at out, S11 is taken at the electrode's side of the coupling capacitor,
and the rejection is the response of out to a current injected at Y with the cancelling input grounded and
detached, over that at the instance's gm2. The ratio error is gm2/gm3 over A0 = (Ys + Yx + Yf)/Yf, less one,
where A0 is 1 + Rf/Rs for a real source and no shunt at X.

Block figures
-------------

The ``model`` bench (``benches/model.py``, ``gerlna/blocks.py``) runs one ngspice session on the extracted
core at the corner, so every figure comes from one mismatch sample. Bench links of 1 mohm or 1 Tohm, which
make no noise, and holds of 1 F open the stages apart, and each figure is taken through the core's pins,
because the flat extraction has no device names to probe.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Measurement, at 30 MHz unless named
   * - gm1, Rf, Cf, the shunts at X and Y
     - admittances of the matching stage with X and Y held as ports, the electrode's branch taken out
   * - gm2, gm3
     - out current over the drive at cin and at ain, with out held
   * - conductance and capacitance at out
     - the admittance at out with cin and ain held, the next stage included
   * - Cc2, Rb2
     - the admittance at cin at 200 kHz, where 1/Y = 1/(jw Cc2) + Rb2
   * - Cc2's gate side
     - the admittance at cin
   * - noise at Y
     - short-circuit noise current at Y with X held, at 10, 30 and 100 MHz, less Rf's
   * - noise at out
     - short-circuit noise current at out with cin and ain held, at 10, 30 and 100 MHz, fitted to white,
       1/f and 1/f^2 parts with none negative
   * - noise at cin
     - short-circuit noise current at cin

The bench trims the transistors at 27 C and 1.2 V by the procedure (each code read by AC at 30 MHz), takes
the block figures and gm2 and gm3 at every code there, moves to the corner with the code held, takes them
again, and runs the whole macro's .noise at 10, 30 and 100 MHz in the same session. It prints
``nf_error_db``, the model's noise figure at 30 MHz less the transistors', in magnitude, which the
``model_agreement`` row holds to 0.3 dB, with both figures beside it. It also runs the procedure on the model
and on the transistors, at the production conditions and at the corner, and prints both codes and both
rejections, and writes everything to ``model.json`` in its run folder for the yield estimate.

Agreement
---------

``signoff run signoff/gerlna.toml --release`` at commit 3d02396, extracted layout, production-trim code held.
The terms are parts of F - 1 at 30 MHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - NF, model
     - NF, transistors
     - rf
     - m2_m3
     - bias
     - flicker
     - rb2
     - others
   * - tt
     - 0.936 dB
     - 0.926 dB
     - 0.069
     - 0.135
     - 0.007
     - 0.016
     - 0.012
     - 0.000
   * - slow_hot
     - 1.328 dB
     - 1.312 dB
     - 0.091
     - 0.208
     - 0.015
     - 0.022
     - 0.020
     - 0.002
   * - slow_cold
     - 0.687 dB
     - 0.679 dB
     - 0.055
     - 0.090
     - 0.005
     - 0.013
     - 0.008
     - -0.000
   * - fast_cold
     - 0.680 dB
     - 0.672 dB
     - 0.053
     - 0.092
     - 0.003
     - 0.012
     - 0.009
     - -0.000

The model reads at most 0.016 dB above the transistors at 30 MHz and 0.048 dB at 10 and 100 MHz. Such a
close fit is expected rather than earned: at the reference frequency every figure comes from the same linear
network and the same sample, so what remains is the noise that the held ports change (chiefly Rb2's, which the
model carries across Cc2 explicitly) and the phases that it drops from gm1, gm2 and gm3. Since the half-current
revision the model reads the rejection 0.6 to 3.3 dB high, where it read 0.2 to 1.2 dB low before. Those
dropped phases are the likely cause, but no run has checked it.

Note that the ``rb2`` term must carry both of Rb2's paths. Most of its current flows through Cc2 into X and
is amplified there like the signal, so by the model's own terms at tt the direct path alone (what a
measurement with cin held shows) is 0.31 of the whole term at 30 MHz and 0.79 at 10 MHz.

Planted fault
-------------

``tests/faults/cc2_units_small.patch`` draws the Cc2 units 30 um on a side. The ``model`` bench at tt reads
Cc2 as 5.43 pF instead of 20.74 pF and the ``rb2`` term as 0.075 instead of 0.014, and the model follows the
transistors (1.352 against 1.345 dB at 30 MHz), while the ``nf`` row fails at slow_hot with 4.02 dB at 10 MHz
(``signoff run signoff/gerlna.toml --only faults`` at commit 7886987, extracted layout).

On the half-current design the same patch now touches the netlist alone, and the layout script draws the
smaller units from it. The ``nf`` row fails at slow_hot with 3.28 dB (``signoff run signoff/gerlna.toml
--release`` at commit 3d02396, extracted layout). The model bench was not run on the patched copy there.
