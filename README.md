# gerlna

gerlna is an inductorless noise-cancelling low-noise amplifier macro for the receive path of a body-coupled
communication chip, on IHP SG13G2 with sg13_lv devices at 1.14 to 1.32 V and -20 to 85 C. It takes a 400 ohm
electrode source through an external 1 nF coupling capacitor and drives the next stage (2 pF in parallel with
5 kohm). A 4-bit current DAC trims the gain of the cancelling path, and a Python procedure run by the tester finds
the code at 27 C and 1.2 V, which is then held.

The design follows the noise-cancelling topology of Design of a Wideband LNA for Human Body Communication
(Pereira and Rangel de Sousa, section III). A self-biased CMOS inverter with feedback resistor Rf matches the
input. A cascoded common-source device M2 senses the input and a source follower M3 senses the inverter output,
so the inverter's drain noise cancels at the output when gm2/gm3 = 1 + Rf/Rs = 16 while the signal adds.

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
```

## Results

All figures below are schematic simulations (no layout exists yet), from
`signoff run signoff/gerlna.toml` at commit 5242b84, repeated with the same figures by `.ci/run` on a clean clone
at commit 747e221, at the four corners of the locked limits: tt (1.2 V, 27 C),
slow_hot (ss, 1.14 V, 85 C, rppd low), slow_cold (ss, 1.14 V, -20 C, rppd high) and fast_cold (ff, 1.32 V, -20 C,
rppd high). The code is the production-trim code found at 27 C and 1.2 V unless a row says otherwise. The
schematics carry the kit's junction-area estimates (the sg13_lv subcircuits compute as, ad, ps and pd from w, ng
and the contact pitch when none are given) and estimated wire loads on in, Y and out.

| Row | Limit | Worst | At | Range over corners |
|---|---|---|---|---|
| Gain from the EMF, 10 to 100 MHz | at least 14 dB | 15.17 dB | slow_hot | 15.17 to 18.70 dB |
| Noise figure, 10 to 100 MHz, by .noise | at most 3.0 dB | 2.71 dB | slow_hot | 1.53 to 2.71 dB |
| Input reflection against 400 ohm | at most -8 dB | -12.06 dB | slow_hot | -19.14 to -12.06 dB |
| Supply current, 1.2 V, 27 C, typical | at most 7.5 mA | 4.66 mA | tt | |
| Rejection of the injected current at 30 MHz, 20 mismatch samples a corner | at least 20 dB | 24.0 dB | tt sample 18 | 24.0 to 33.5 dB |
| Gain change for a 20 mV peak EMF, by transient | at most 1 dB | 0.31 dB | fast_cold | 0.14 to 0.31 dB |
| Whole macro powered up, trimmed and amplifying, by transient (tt) | at least 14 dB | 18.38 dB | tt | |
| The same at every corner | at least 14 dB | 16.05 dB | slow_hot | 16.05 to 19.61 dB |
| Matching-loop phase margin, input open | at least 45 deg | 89.5 deg | slow_hot | 89.5 to 99.0 deg |
| Servo phase margin | at least 60 deg | 74.2 deg | fast_cold | 74.2 to 85.6 deg |
| Start-up to 1% on every bias node | at most 20 us | 17.2 us | slow_cold | 12.3 to 17.2 us |
| Model noise figure against transistors | at most 0.3 dB | not measured | | the model is not built yet |
| Noise figure at 1 MHz (stretch) | at most 4.0 dB | 13.2 dB | slow_hot | 8.8 to 13.2 dB, missed |
| Noise figure at mid-code, untrimmed (stretch) | at most 3.0 dB | 2.70 dB | slow_hot | 1.53 to 2.70 dB |

The whole run took 8 min 46 s on 8 cores (58 min of CPU). `doc/runtime.rst` has the times of one trim search.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.32 V |
| in | input | electrode, 400 ohm, through an external 1 nF series capacitor |
| out | output | to the next stage, 2 pF in parallel with 5 kohm |
| iref | input | 20 uA reference current, sunk by the macro |
| trim3 to trim0 | input | trim code, trim3 most significant; a larger code raises I(M2) as (3 + code)/11 of its mid-code value |
| test_en | input | high connects test_in to Y |
| test_in | input | test current from the tester, about 10 uA peak at 30 MHz through 10 kohm |

## Use

Two commands set up a fresh machine and run the work:

    make run     # production trim at typical, then the code, gain, noise figure and S11
    make test    # the Python tests

`make sim BENCH=lna CORNER=slow_hot` runs one bench at one corner, and `make signoff` runs the whole sign-off.

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45 and its shared
library, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` means
that the design is signed off. While parts of the specification are still open, the run ends `SIGNOFF OPEN` or
`SIGNOFF FAIL`, and `signoff/pending` lists every open item with its reason. scikit-rf is used for S11 and is
installed from PyPI with numpy and scipy.

## Layout of the repository

| Folder | Contents |
|---|---|
| `netlist/` | one hand-written SPICE subcircuit a block, and the top level `gerlna` |
| `benches/` | ngspice decks and the Python benches that run the trim procedure |
| `gerlna/` | measurement functions, the trim procedure and the ngspice session driver |
| `signoff/` | the locked limits, the project's configuration and the pending list |
| `tests/` | pytest tests, their inputs in `tests/cases/` and the planted fault in `tests/faults/` |
| `doc/` | the design review table, design notes and run times |
