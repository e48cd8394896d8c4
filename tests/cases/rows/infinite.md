| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Voltage gain after trim | at least 12 | 16.66 | dB | ff_hot iref_scale=1.15 | 16.66 | 19.019 | met |
| noise_figure | at most 4.5 | 1e999 | dB | ss_hot | 1.7366 | 3.3563 | met |
| S11 over the band | at most -8 | -14.1 | dB | ff_hot | -16.997 | -14.1 | met on the schematic |
| S11 over the band, stretch | at most -10 | -9.5 | dB | ff_hot | -16.997 | -9.5 | missed (stretch) |
| Gain difference at mid codes, reported | no limit | 0.7909 | dB | tt iref_scale=0.85 | 0.7298 | 2.0809 | measured (stretch) |
| Inductor model error | at most 2 | 0.0006592 | % | tt | 0.0006592 | 0.0006592 | met |
| Model against transistors | at most 0.5 |  | dB |  |  |  | not measured |
| Failures of the register bench | at most 0 |  |  |  |  |  | not measured |
| Setup slack of the routed register | at least 0 | -0.12 | ns | tt | -0.12 | 0.3 | missed |
| Supply current \| trim target, low side | at least -1, at most 1 | -0.5 | % | tt | -0.5 | -0.5 | met |
| Supply current \| trim target, high side | at least -5, at most 1 | 0.8 | % | tt | 0.8 | 0.8 | met |
