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

Every figure below is from the extracted layout of the drawn core: `signoff run signoff/gerlna.toml` at commit
0d9fb61, where each row simulates the Magic extraction of `gerlna_core` (every finger a device, with its wiring
capacitance) at the four corners of the locked limits: tt (1.2 V, 27 C), slow_hot (ss, 1.14 V, 85 C, rppd low),
slow_cold (ss, 1.14 V, -20 C, rppd high) and fast_cold (ff, 1.32 V, -20 C, rppd high). The code is the one that
the trim procedure finds at 27 C and 1.2 V, held at the corner, unless a row says otherwise. The searches of the
gain, noise, large-signal and rejection rows read each code from an AC analysis at 30 MHz; the function rows run
the procedure on transient captures with its real waits.

| Row | Limit | Worst | At | Range over corners |
|---|---|---|---|---|
| Gain from the EMF, 10 to 100 MHz | at least 14 dB | 14.81 dB | slow_hot | 14.81 to 18.41 dB |
| Noise figure, 10 to 100 MHz, by .noise | at most 3.0 dB | 2.22 dB | slow_hot | 1.10 to 2.22 dB |
| Noise figure over 20 mismatch samples at slow_hot, each trimmed and held | at most 3.0 dB | 2.29 dB | sample 1 | 2.19 to 2.29 dB |
| Input reflection against 400 ohm | at most -8 dB | -9.45 dB | slow_cold | -25.64 to -9.45 dB |
| Supply current, 1.2 V, 27 C, typical | at most 7.5 mA | 4.66 mA | tt | |
| Rejection of the injected current at 30 MHz, 20 mismatch samples a corner | at least 20 dB | 29.5 dB | slow_cold sample 2 | 29.5 to 38.0 dB |
| Gain change for a 20 mV peak EMF, by transient | at most 1 dB | 0.25 dB | fast_cold | 0.12 to 0.25 dB |
| Whole macro powered up, trimmed and amplifying, by transient (tt) | at least 14 dB | 18.19 dB | tt | |
| The same at every corner | at least 14 dB | 15.91 dB | slow_hot | 15.91 to 19.44 dB |
| Matching-loop phase margin, input open | at least 45 deg | 75.9 deg | slow_cold | 75.9 to 81.1 deg |
| Servo phase margin | at least 60 deg | 71.0 deg | fast_cold | 71.0 to 83.4 deg |
| Start-up to 1% on every bias node | at most 20 us | 17.4 us | slow_cold | 12.8 to 17.4 us |
| Sigma over mean of gm2/gm3, 20 mismatch samples at tt, mid-code | at most 3.5% | 2.58% | tt | |
| DAC headroom at code 15 | at least 0 mV | 33.2 mV | slow_hot | 33.2 to 107.3 mV |
| Model noise figure against transistors | at most 0.3 dB | not measured | | the model is not built yet |
| Noise figure at 1 MHz (stretch) | at most 4.0 dB | 11.3 dB | slow_hot | 7.1 to 11.3 dB, missed |
| Noise figure at mid-code, untrimmed (stretch) | at most 3.0 dB | 2.22 dB | slow_hot | 1.09 to 2.22 dB |

The run ends SIGNOFF OPEN, with the model row open. It took 8 min 18 s on 8 cores and 50 min of CPU, with the
crossing runs sharing the machine. `doc/runtime.rst` has the CI times and those of single benches.

The core is 300.9 um by 488.6 um. `signoff/gerlna_core.toml` and `signoff/gerlna_top.toml` judge the drawn
core, with its probe pin pairs apart, and the top `gerlna`, whose straps join them. Both pass DRC with zero
errors and match LVS, and each holds one row on its own extraction.

![Drawn core](doc/gerlna_core.png)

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

`make sim BENCH=lna CORNER=slow_hot` runs one bench at one corner, and `make signoff` runs the whole sign-off
of the models configuration. `make gds` draws the core and the top from the kit's PCells into `build/gds/`,
which the sign-off reads, and `make picture` renders `doc/gerlna_core.png` from it. `make crossings` runs the
shortest benches at the crossings outside the locked corners (`doc/crossings.rst`). `make plots` simulates the
extracted core at the four locked corners through `signoff/datasheet/datasheet.toml` and the cancel bench, and
redraws the datasheet plots in `doc/` (gain and noise figure, S11, the trim response against code, the rejection
over mismatch samples and the power-up), with their runs listed in `doc/plots.txt`.

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45 and its shared
library (`NGSPICE_LIBRARY` names it, `/usr/local/lib/libngspice.so` by default), Magic, Netgen, KLayout with
its Python module (`PYTHON_EXE`, `/opt/eda/bin/python3` by default), and the IHP SG13G2 kit under `$PDK_ROOT`.
Only a last line of `SIGNOFF PASS` from `signoff run` means that the design is signed off. While parts of the
specification are still open, the run ends `SIGNOFF OPEN` or `SIGNOFF FAIL`, and `signoff/pending` lists every
open item with its reason. scikit-rf is used for S11 and is installed from PyPI with numpy and scipy.

## Layout of the repository

| Folder | Contents |
|---|---|
| `netlist/` | one hand-written SPICE subcircuit a block, the core `gerlna_core` that wires them, and the top `gerlna` |
| `layout/` | the klayout.db script that draws `gerlna_core` and `gerlna`, and the script of the layout picture |
| `benches/` | ngspice decks and the Python benches that run the trim procedure |
| `gerlna/` | measurement functions, the trim procedure and the ngspice session driver |
| `signoff/` | the locked limits, the project's configurations (with the parts they share in `signoff/parts/`) and the pending list |
| `tests/` | pytest tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the design review table, design notes, crossing runs, run times, the layout picture, and the datasheet plots with their script |
