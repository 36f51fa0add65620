| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Voltage gain from source EMF, 10 to 100 MHz, production-trim code | at least 14 | 14.81 | dB | slow_hot | 14.81 | 18.412 | met |
| Injected-current response at 30 MHz \| at the corner's code | at least 20 | 27.125 | dB | slow_cold sample 3 | 27.125 | 31 | met |
| Supply current at 1.2 V, 27 C, typical | at most 7.5 | 4.66 | mA | tt | 4.66 | 4.66 | met |
| Sigma over mean of gm2/gm3 through the pins | at most 0.035 | 0.0258 |  | tt, sigma/mean of 20 samples | 0.0258 | 0.0258 | met |
| Model noise figure against transistors at 30 MHz | at most 0.3 |  | dB |  |  |  | not measured |
| Phase margin of the output-DC servo loop | at least 60 | 73.9 | deg | fast_cold | 73.9 | 79.3 | met on the schematic |
| Noise figure at 1 MHz, production-trim code | at most 4 | 11.25 | dB | slow_hot | 7.1 | 11.25 | missed (stretch) |
