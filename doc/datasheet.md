# gerlna datasheet

gerlna is an inductorless noise-cancelling low-noise amplifier for the receive path of a body-coupled
communication chip, built on IHP SG13G2 with sg13_lv devices. It matches a 400 ohm electrode with a
self-biased inverter and feedback resistor Rf, and a cascoded common-source device M2 and a source follower
M3 add the signal while the inverter's own noise cancels at the output. Cancellation needs gm2/gm3 = 1 + Rf/Rs,
so a 4-bit current DAC on I(M2) trims the ratio. The tester finds the code once at 27 C and 1.2 V by the
procedure below, and the code is then held over supply and temperature.

## Typical performance

The rows of the specification that a receiver budget starts from, with the figures it needs beyond them
(compression, intercept, noise density, band and what a pad may add at in). The full tables by corner are in
the electrical characteristics below and in `doc/characterisation.rst`.

<!-- BEGIN GENERATED typical -->
<!-- END GENERATED typical -->

## Block diagram

```
                 +------------------ fb --[ Rf || Cf ]--------+
                 |                                            |
  in (X) --------+---[ lna_match: inverter ]------------------+---- Y
     |                                                             |
     +--Cc2--+--[ lna_cancel: M2 + cascode M2b ]--+                +--Cc3--+--[ lna_adder: M3 follower ]--+
             |                                    |                        |                              |
            Rb2 <- vbn2     Mb2 (mirror) + Mbs (servo) from vdd ---> out <-------------------------------+
                                                                    |
  iref, trim[3:0] --[ lna_bias: DAC on I(M2), mirrors, M3 replica, servo ]--> vbn2, vcas, vbp2, vbs, vg3
  test_in --[ lna_inject: transmission gate on test_en ]--> Y
  en --[ lna_wake: enable buffer, power-on detector, wake pulse ]--> on, off, pulse to every block
```

A slow servo sets the current of the small PMOS Mbs so that the DC level of out equals the source of an M3
replica. I(M3) is then fixed by one replica pair, and the DAC acts on I(M2) alone as I0 (8 + code)/16.

## Ports

The macro is delivered as the cell `gerlna`, which contains the drawn core `gerlna_core` with its probe pin
pairs joined (fb and cin to in, ain to Y, the servo output to its load).

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.14 to 1.32 V | positive supply |
| vss | supply | 0 V | ground |
| in | input | analog, DC at the inverter's self-bias point, 0.54 to 0.61 V | electrode input, through the external 1 nF series capacitor |
| out | output | analog, DC held by the servo, 0.42 to 0.55 V | to the next stage, 2 pF in parallel with 5 kohm to vss |
| iref | input | 20 uA into the pin, which sits at an NMOS gate-source voltage above vss; opened with en low, so the pin rises to the reference's compliance | reference current of every bias |
| trim3 to trim0 | input | CMOS, vss or vdd | trim code, trim3 most significant; a larger code raises I(M2) as (8 + code)/16 of its mid-code value |
| test_en | input | CMOS, vss or vdd | high connects test_in to Y through a transmission gate |
| test_in | input | analog, 30 MHz tone | test current from the tester, 0.1 V peak behind 10 kohm (about 10 uA peak) |
| en | input | CMOS, vss or vdd | high amplifies, low powers the macro down; a rising edge, or a power-up with en high, starts the wake pulse |

The DC levels come from `signoff sim signoff/gerlna_core.toml core_op --corner tt,slow_hot,fast_cold` at
commit 8a56dcf, on the extracted layout at mid-code, with in joined to fb and y as in `gerlna`. That
configuration has no slow_cold corner, so the ranges cover tt, slow_hot and fast_cold.

## Application circuit

```
   electrode                                +-------------+
  EMF   400 ohm        1 nF                 |             |
  (~)--/\/\/\/--------||------------------- | in      out |-------+--------+----> next stage
   |                                        |             |       |        |
  vss                       20 uA --------> | iref        |     2 pF    5 kohm
                                            |             |       |        |
   tester 30 MHz tone ---/\/\/\/----------- | test_in     |      vss      vss
                          10 kohm           |             |
   tester ------------------------------->  | test_en     |
   held trim code ----------------------->  | trim3:0     |
   enable from the chip's logic ---------->  | en          |
                                            |   gerlna    |
                                            +-------------+
                                              vdd    vss
```

The coupling capacitor is part of the application, because a ground-referenced electrode on in would pull X
down and turn the matching stage off. Every testbench with a source drives in through 400 ohm and 1 nF, and
every testbench loads out with 2 pF in parallel with 5 kohm.

| Condition | Value |
|---|---|
| Supply vdd | 1.14 to 1.32 V |
| Temperature | -20 to 85 C |
| Reference current into iref | 20 uA |
| Source | 400 ohm electrode through a 1 nF series capacitor |
| Load on out | 2 pF in parallel with 5 kohm to vss |
| Production trim | 27 C and 1.2 V, code then held on trim3 to trim0 |
| Power-down | en low; the trim pins and the reference stay driven |

## Electrical characteristics

Every row holds at the four corners of the specification's limits unless its corners say otherwise: tt
(1.2 V, 27 C), slow_hot (ss, 1.14 V, 85 C, rppd low), slow_cold (ss, 1.14 V, -20 C, rppd high) and fast_cold
(ff, 1.32 V, -20 C, rppd high). The code is the one that the trim procedure finds at 27 C and 1.2 V, held at
the corner, unless the row names another (the rejection row trims at the corner itself).
The searches of the gain, noise, large-signal and rejection rows read each code from an AC analysis at
30 MHz (the phasor that the tester's correlation computes), and the function rows run the procedure on
transient captures with its real waits.

<!-- BEGIN GENERATED electrical -->
Generated by `make tables` from the spec/table.md and spec/values.csv of `signoff run signoff/gerlna.toml` at
commit 75ca320. Minimum and maximum span every corner and mismatch sample that the row runs, and typical is
the tt value (the median of the tt samples where the row runs on samples).

| Row | Parameter | Corners | Min | Typ | Max | Unit | Limit | Netlist | Status |
|---|---|---|---|---|---|---|---|---|---|
| gain | Voltage gain from source EMF, 10 to 100 MHz, production-trim code | tt, slow_hot, slow_cold, fast_cold | 16.44 | 17.81 | 19.02 | dB | at least 14 dB | extracted layout of gerlna_core | met |
| nf | Noise figure from 400 ohm, 10 to 100 MHz, production-trim code, by .noise | tt, slow_hot, slow_cold, fast_cold | 0.8292 | 1.136 | 1.589 | dB | at most 3 dB | extracted layout of gerlna_core | met |
| s11 | Input reflection against 400 ohm, 10 to 100 MHz | tt, slow_hot, slow_cold, fast_cold | -17.89 | -16.26 | -10.73 | dB | at most -8 dB | extracted layout of gerlna_core | met |
| supply_current | Supply current at 1.2 V, 27 C, typical | tt | 2.642 | 2.642 | 2.642 | mA | at most 7.5 mA | extracted layout of gerlna_core | met |
| cancellation | Injected-current response at 30 MHz at the code found at that corner, below the response with the canceling gate AC-grounded | tt, slow_hot, slow_cold, fast_cold, 20 samples each | 29.05 | 31.13 | 38.38 | dB | at least 20 dB | extracted layout of gerlna_core | met |
| large_signal | Gain for a 20 mV peak 30 MHz EMF against small-signal gain, by transient | tt, slow_hot, slow_cold, fast_cold | 0.01912 | 0.06991 | 0.1126 | dB | at most 1 dB | extracted layout of gerlna_core | met |
| model_agreement | Model noise figure against transistors at 30 MHz | tt, slow_hot, slow_cold, fast_cold | 0.007965 | 0.01105 | 0.01603 | dB | at most 0.3 dB | extracted layout of gerlna_core | met |
| function_typical | Whole macro powered up, trimmed by the procedure and amplifying a 30 MHz EMF, by transient | tt | 19.63 | 19.63 | 19.63 | dB | at least 14 dB | extracted layout of gerlna_core | met |
| function | Whole macro powered up, trimmed by the procedure and amplifying a 30 MHz EMF, by transient | tt, slow_hot, slow_cold, fast_cold | 18.5 | 19.63 | 20.68 | dB | at least 14 dB | extracted layout of gerlna_core | met |
| stability | Phase margin of the matching-stage feedback loop with the input open, where its loop gain is highest | tt, slow_hot, slow_cold, fast_cold | 77.17 | 79.58 | 84.55 | deg | at least 45 deg | extracted layout of gerlna_core | met |
| servo_stability | Phase margin of the output-DC servo loop that sets the follower current | tt, slow_hot, slow_cold, fast_cold | 69.19 | 76.72 | 81.76 | deg | at least 60 deg | extracted layout of gerlna_core | met |
| startup | Power-up to every bias node within 1% of its final value | tt, slow_hot, slow_cold, fast_cold | 6.51 | 7.034 | 8.864 | us | at most 20 us | extracted layout of gerlna_core | met |
| nf_1mhz | Noise figure at 1 MHz, production-trim code (stretch) | tt, slow_hot, slow_cold, fast_cold | 5.515 | 7.692 | 9.011 | dB | at most 4 dB | extracted layout of gerlna_core | missed |
| nf_untrimmed | Noise figure 10 to 100 MHz at mid-code, untrimmed (stretch) | tt, slow_hot, slow_cold, fast_cold | 0.8396 | 1.136 | 1.577 | dB | at most 3 dB | extracted layout of gerlna_core | met |
| supply_budget | Supply current at 1.2 V, 27 C, typical, within the half-current budget | tt | 2.642 | 2.642 | 2.642 | mA | at most 2.8 mA | extracted layout of gerlna_core | met |
| core_area | Drawn area of the core (stretch) | the bounding box of gerlna_core | 9.911e+04 | 9.911e+04 | 9.911e+04 | um2 | at most 100000 um2 | extracted layout of gerlna_core | met |
| bias_match | Sigma over mean of gm2/gm3 through the pins over mismatch samples at mid-code, before trim | tt, sigma/mean of 20 samples | 0.03309 | 0.03309 | 0.03309 |  | at most 0.035 | extracted layout of gerlna_core | met |
| nf_mismatch | Noise figure from 400 ohm, 10 to 100 MHz, on mismatch samples, each trimmed at 27 C and 1.2 V and held | slow_hot, 20 samples | 1.555 |  | 1.614 | dB | at most 3 dB | extracted layout of gerlna_core | met |
| cancel_test | Noise figure with the adder's gate opened from Y, less that with it connected, least over 10 to 100 MHz at mid-code (stretch) | tt, slow_hot, slow_cold, fast_cold | 1.713 | 2.348 | 2.348 | dB | at least 1 dB | extracted layout of gerlna_core | met |
| output_conductance | Conductance at out at 30 MHz with the output stage's inputs AC-grounded, mid-code, gm3 and the load included (stretch) | tt, slow_hot, slow_cold, fast_cold | 2.333 | 2.567 | 2.8 | mS | at most 4.5 mS | extracted layout of gerlna_core | met |
| match_headroom | Supply left for a stacked current source under the inverter at its typical current (stretch) | tt, slow_hot, slow_cold, fast_cold | -325.2 | -144.8 | 57.22 | mV | at least 0 mV | schematic | missed on the schematic |
| dac_headroom | Lowest DAC unit drain at code 15, above the drain voltage where a unit loses 2% of its current | slow_hot, slow_cold | 63.68 |  | 134.8 | mV | at least 0 mV | extracted layout of gerlna_core | met |
| supply_rejection | Gain from the source EMF over gain from vdd to out, least over 1 to 100 MHz at mid-code, iref hung from vdd (stretch) | tt, slow_hot, slow_cold, fast_cold | 18.37 | 19.43 | 20.39 | dB | at least 15 dB | extracted layout of gerlna_core | met |
| held_cancellation | Injected-current response at 30 MHz at the code trimmed at 27 C and 1.2 V and held at the corner, below the response with the cancelling gate AC-grounded | tt, slow_hot, slow_cold, fast_cold, 20 samples each | 25.14 | 31.13 | 34.06 | dB | at least 20 dB | extracted layout of gerlna_core | met |
| servo_share | Servo's share of the current into out at code 0, from a copy of Mbs at its gate and drain voltages | tt, slow_hot, slow_cold, fast_cold, 20 samples each | 0.2606 | 0.3584 | 0.4644 | mA | at least 0.1 mA | extracted layout of gerlna_core | met |
| fom | Least gain from the EMF over the worst noise factor and the supply power, times BW/fc = 90/55, 10 to 100 MHz, production-trim code (stretch) | tt | 3.087 | 3.087 | 3.087 | 1/mW | at least 2.4 1/mW | extracted layout of gerlna_core | met |
| off_current | Supply current 20 us after en falls, mid-code | tt, slow_hot, slow_cold, fast_cold | 0.00133 | 0.02965 | 0.07691 | uA | at most 1 uA | extracted layout of gerlna_core | met |
| off_reference | Current into iref from the chip's PMOS-mirror reference 20 us after en falls | tt, slow_hot, slow_cold, fast_cold | 3.192e-07 | 6.41e-05 | 7.794e-05 | uA | at most 1 uA | extracted layout of gerlna_core | met |
| wake | en rising to every bias node, X and out within 1%, from a sleep with X 0.4 V off and every other net at a rail, codes 0 and 15 on the pins | tt, slow_hot, slow_cold, fast_cold | 5.958 | 7.282 | 9.003 | us | at most 20 us | extracted layout of gerlna_core | met |
| wake_fast | The wake time within the fast-wake budget (stretch) | tt, slow_hot, slow_cold, fast_cold | 5.958 | 7.282 | 9.003 | us | at most 5 us | extracted layout of gerlna_core | missed |
| wake_gain | Gain at 30 MHz right after the wake time, against the settled gain | tt, slow_hot, slow_cold, fast_cold | 0.03194 | 0.06494 | 0.07636 | dB | at most 0.5 dB | extracted layout of gerlna_core | met |
| wake_sequences | Wake after en low for 50 ns and 300 ns, and after power-ups with en tied high on 20 us and 100 us supply ramps | tt, slow_hot, slow_cold, fast_cold | 8.041 | 8.041 | 10.87 | us | at most 20 us | extracted layout of gerlna_core | met |
| wake_rejection | Injected-current response at the held code, 20 us after a wake from a long sleep, against the settled response | tt, slow_cold | 0.001805 | 0.001805 | 0.03256 | dB | at most 1 dB | extracted layout of gerlna_core | met |
<!-- END GENERATED electrical -->

![Gain from the EMF and noise figure, 10 to 100 MHz](gain_nf.png)

Gain and noise figure at the four corners with the production-trim code held (extracted layout, `make plots`
at commit 50f1a81, runs listed in `doc/plots.txt`).

![Input reflection against 400 ohm](s11.png)

Input reflection against 400 ohm at the four corners (extracted layout, the same runs).

![Rejection of the injected current at 30 MHz](rejection.png)

Rejection of the injected current at 30 MHz on the 20 mismatch samples of each corner, each trimmed at its
corner (extracted layout, `signoff sim signoff/gerlna.toml cancel --corner CORNER` from `make plots` at commit
50f1a81).

![Bias nodes at power-up](powerup.png)

The bias nodes and out from the supply ramp at tt, with en tied high, and the time at which each enters 1% of
its final value (extracted layout, `make plots` at commit 50f1a81). The wake pulse holds the servo at its
preset until about 5 us, and the servo then corrects out by a few millivolts.

![Wake from a long sleep](wake.png)

A wake from a long sleep at tt, with the code held on the pins: en rises at 0 after 2 us low, from every net
of the macro at vss with X 0.4 V below its operating point at code 0 (top), and from every net at vdd with X
0.4 V above it at code 15 (bottom). Each dot is where that node enters 1% of its final value, and the wake
time is the latest of them, 6.1 us and 7.0 us here. These are two of the four states of the `wake` row
(extracted layout, `signoff sim signoff/datasheet/datasheet.toml wake --corner tt` from `make plots` at
commit 50f1a81; the row's own figures are in the table above).

![Supply rejection from 1 to 100 MHz](psrr.png)

Supply rejection is the gain from the source EMF to out over the gain from vdd to out, at mid-code (code 8)
in the application circuit. The 20 uA reference hangs from vdd, as a current mirrored from the supply
would, so the ripple on vdd reaches iref too. The trim pins and the test port are held from vss. At each
corner the rejection moves by at most 0.7 dB over 1 to 100 MHz, and the stretch row `supply_rejection`
(at least 15 dB) is met at every corner with 3.4 dB to spare.

| Corner | Least, 1 to 100 MHz | At | 1 MHz | 10 MHz | 30 MHz | 100 MHz |
|---|---|---|---|---|---|---|
| tt | 19.43 dB | 1 MHz | 19.43 dB | 19.83 dB | 19.79 dB | 19.59 dB |
| slow_hot | 20.39 dB | 100 MHz | 20.83 dB | 20.96 dB | 20.86 dB | 20.39 dB |
| slow_cold | 18.39 dB | 1 MHz | 18.39 dB | 18.60 dB | 18.60 dB | 18.92 dB |
| fast_cold | 18.37 dB | 1 MHz | 18.37 dB | 18.77 dB | 18.73 dB | 18.60 dB |

The table comes from the `psrr` bench of `signoff run signoff/gerlna.toml --release` at commit 75ca320 on the
extracted layout, and the curves from the same deck through the supply-rejection plot of `make plots` (runs
listed in `doc/plots.txt`). Before the half-current revision the least figure was 17.92 dB (slow_hot,
extracted, commit 5faecbd).

## Power-down and wake

With en low the macro is off: both halves of the inverter are opened, so X and Y float and the electrode
capacitor keeps its charge, iref is opened from its diode, so the chip's reference rises to its compliance and
stops, and every mirror, the DAC, the replicas, the level shift and the servo are cut at their gates. out is
pulled to vss by the load. The trim pins stay driven and the DAC is static, so nothing needs restoring.

A rising en, or a power-up with en tied high, starts a wake pulse in `lna_wake`. While en is low, and while
its power-on detector holds (vdd below about 0.8 V), the pulse's delay capacitor is held at vdd, so a low on
en as short as 50 ns still gives a whole pulse. The pulse lasts 4.5 to 5.3 us on the schematic, timed from the
reference current. During it the coupling resistors Rb2 and Rb3, the gate filters of Mb2 and of the cascode,
and the Mbs gate resistor are bypassed, a gate across Rf speeds X while Y sits at a rail, and the servo output
is held at a preset that follows the code. The trim procedure keeps its 20 us wait after each code change.

| Corner | Supply current, en low (uA) | Wake from a long sleep (us) | Short lows and supply ramps (us) | Gain change right after the wake (dB) |
|---|---|---|---|---|
| tt | 0.030 | 7.28 | 8.04 | 0.065 |
| slow_hot | 0.077 | 9.00 | 8.79 | 0.076 |
| slow_cold | 0.0013 | 8.46 | 10.87 | 0.072 |
| fast_cold | 0.019 | 5.96 | 8.40 | 0.032 |
| ff, 1.32 V, 85 C | 1.37 | | | |

The currents are read 20 us after en falls, at mid-code, with iref driven by a PMOS mirror on the chip's
always-on supply; the current into iref is at most 78 pA at the four locked corners and 4.3 nA at ff, 1.32 V,
85 C. A wake from a long sleep starts with X 0.4 V above or below its operating point and every other net of
the macro at either rail, at codes 0 and 15, and ends when every bias node, X and out are within 1% of their
final values. The short lows on en last 50 ns and 300 ns, and the supply ramps take 20 us and 100 us with the
reference up first, the wake then counted from the ramp's end. The rejection of the injected current at the
held code, 20 us after such a wake, is within 0.033 dB of the settled one at tt and slow_cold. Every figure is
from the extracted layout, `signoff run signoff/gerlna.toml --release` at commit 75ca320 (rows off_current,
wake, wake_sequences, wake_gain and wake_rejection), and at ff, 1.32 V, 85 C from `signoff run
signoff/gerlna_leakage.toml` at commit 5d1627c, whose netlists, layout and off-current deck are those of 75ca320.

## Trim procedure

The tester trims every part once, at 27 C and 1.2 V, in the application circuit above. It injects a current
into Y through test_in and reads the part of the out response that is in phase with it. That part changes
sign at the code where gm2/gm3 cancels the inverter's noise, so a binary search on its sign finds the null.
The bias nodes must have settled first, so the procedure starts no sooner than 20 us after vdd and iref are
up.

The test tone is a 30 MHz sine of 0.1 V peak from the tester behind 10 kohm, about 10 uA peak into Y.
Each capture records the tester's generator (the injected channel) and out over whole periods of the tone.
The testbenches take 20 periods after the tone has run for 4. The response at a code is the phasor of out
over the phasor of the generator at 30 MHz.

1. Assert test_en and wait 20 us.
2. Set code 0, wait 20 us and capture. Set code 15, wait 20 us and capture.
3. Take the difference of the two responses, response(0) less response(15), as the in-phase direction. It
   includes the phase of the tester's cable, so a cable delay does no harm (the project's tests run the search
   with delays from zero to one period).
4. If codes 0 and 15 give the same sign along that direction, set the out-of-range flag and stop (see below).
5. For each bit from trim3 down to trim0, set the code found so far with that bit added, wait 20 us and
   capture. Keep the bit if the in-phase response is positive, since the null then lies above the trial code.
6. Compare the code found with the next code up by the size of their in-phase responses, and keep the
   smaller. Both were already captured in the search, so this step takes no capture.
7. Set the code found, release test_en, and hold the code on trim3 to trim0 from then on.

A search takes six captures and seven waits of 20 us, about 145 us with captures of 24 periods. The function
testbench of the run of the table above ramps vdd in 1 us, waits 20 us, trims, waits 20 us and plays 40
periods of the EMF tone in one transient, and it ends at 187.1 us at every corner (extracted layout).

The procedure refuses waits under 10 us. With 10 us, the servo was still moving after the step from code 0 to
code 15 at slow_hot and slow_cold and the sign at code 15 came out wrong (design notes, Trim waits), so 20 us
is the default. A missing or garbled
capture, an injected channel that carries no 30 MHz tone, or equal responses at codes 0 and 15 stop the
procedure with an error, and never give a code.

The out-of-range flag means that codes 0 and 15 leave the response on the same side of the null, so the null
lies outside the DAC's range and the trimmed noise figure is not assured. The procedure then leaves code 15
set if the in-phase response is positive at both ends, and code 0 otherwise. The tester must reject a
flagged part. The sign-off fails any mismatch instance whose null lies outside the range, and none of the 80
instances of the cancellation row in the run of the table above was flagged.

![In-phase response at each code](trim_codes.png)

The in-phase response that the procedure reads at each code at tt, by AC at 30 MHz, with the code found and
the interpolated null (extracted layout, `make plots` at commit 50f1a81).

## Model

A Python model of errors and noise carries equation (9) of Design of a Wideband LNA for Human Body
Communication (section III), F = 1 + Rs/Rf + (1/Rs + 3/Rf + 2Rs/Rf^2) ENF/gm2, on the complex node equations
of X and Y, so that Cf, the input capacitance and the coupling capacitors enter with their phase. To it we
add the residual of a ratio error after trim, the flicker noise of the matching stage and of the output
stage, the white noise of Mb2 and Mbs under out, the noise of Rb2 through Cc2, the bias gate filters, the
output conductance and the next stage's load. Its parameters come from block simulations of the extracted
core through its pins at the same corner and code, made by the model's own testbench, and the same trim
procedure runs on model instances. Its agreement with the extracted transistors is the model_agreement row
of the table above (noise figure at 30 MHz, at most 0.3 dB apart).

The table gives the model beside the extracted transistors of the same session, at the production-trim code
held at each corner (`model` bench in `signoff run signoff/gerlna.toml --release` at commit 75ca320). The
rejection is that of the held code. `doc/model.rst` describes the model's terms and block figures.

| Corner | Code, transistors / model | NF at 30 MHz, model / transistors | Gain at 30 MHz, model / transistors | S11 at 30 MHz, model / transistors | Rejection, model / transistors |
|---|---|---|---|---|---|
| tt | 8 / 8 | 0.937 / 0.926 dB | 19.65 / 19.65 dB | -21.69 / -21.49 dB | 35.6 / 31.9 dB |
| slow_hot | 6 / 6 | 1.330 / 1.314 dB | 18.53 / 18.53 dB | -13.88 / -13.88 dB | 35.7 / 31.4 dB |
| slow_cold | 10 / 10 | 0.693 / 0.684 dB | 20.46 / 20.47 dB | -13.86 / -13.88 dB | 30.2 / 29.7 dB |
| fast_cold | 10 / 10 | 0.680 / 0.672 dB | 20.69 / 20.69 dB | -26.62 / -25.74 dB | 34.0 / 31.3 dB |

At 10 and 100 MHz the model's noise figure lies within 0.05 dB of the transistors' at every corner (the same
runs).

The procedure ran on 10,000 model instances a corner, each with a ratio error drawn from the spread of the
extracted core's mismatch samples (sigma of 2.1 to 2.6%), trimmed at 27 C and 1.2 V and held at the corner
(`make yield` from runs started at commit 3d02396, before the power-down revision, model, `doc/yield.rst`).
Every null lay in range, and every
instance passed at every corner, with at least 25.7 dB of rejection (slow_cold) and a noise figure of at most
1.68 dB (slow_hot). The held_cancellation row holds the same on the transistors, over 20 mismatch samples a
corner, each trimmed at 27 C and 1.2 V and held.

## Layout

The drawn core `gerlna_core` is 289.2 um by 342.7 um (0.099 mm2), as the layout script prints it (`make gds`
at commit 75ca320). The layout script reads every device's size from the netlists. The top `gerlna` adds the
straps that join its probe pin pairs and labels en as a pin. At commit fb53009, whose netlists and layout are
those of 75ca320, `signoff run signoff/gerlna_core.toml` and `signoff run signoff/gerlna_top.toml` both ended
SIGNOFF PASS, with zero DRC errors and an LVS match for the core with its
pin pairs apart and for the top.

![Drawn core gerlna_core](gerlna_core.png)

The drawn core, rendered by `make picture` from the GDS of `make gds`.

The abstract `lef/gerlna.lef` (`make lef`, from the GDS) gives the cell as 289.2 um by 342.71 um with its
origin 0.65 um below the drawn lower edge. The twelve pins are their drawn Metal3 shapes, 2 um deep at the
top edge between x = 250.8 um and 280.2 um.

| Pin | Width (um) | Use |
|---|---|---|
| vdd, vss | 4.0 | POWER, GROUND |
| out | 1.2 | signal |
| iref | 0.4 | signal |
| in, en, test_en, test_in, trim3 to trim0 | 0.3 | signal |

Every other drawn shape from Metal1 to TopMetal1 is an obstruction, with no blanket blockage, so a router
sees the cell's own wiring on each layer.

## Open items

`signoff run signoff/gerlna.toml --release` at commit 75ca320 ended SIGNOFF PASS: every binding row is met at
every corner on the extracted layout, and the three planted circuit faults are caught. The pending list
(`signoff/pending`) holds three stretch rows, which gate nothing:

- The noise figure at 1 MHz is missed (5.5 to 9.0 dB against 4.0 dB, extracted layout), after three recorded
  attempts (design notes). At 1 MHz the noise of Rb2 reaches out through Cc2, because M2's gate is biased
  through a resistor, and start-up bounds Rb2 Cc2.
- The matching-stage headroom is missed by design. A stacked current source under the inverter would lack
  325 mV at slow_cold (schematic), so the matching stage stays a plain self-biased inverter.
- The 5 us wake is missed (6.0 to 9.0 us against 5 us, extracted layout), after three recorded attempts
  (design notes). X must settle through the electrode capacitor to a fraction of a millivolt before out holds
  its 1%.
