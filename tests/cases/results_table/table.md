| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SNDR, -6 dBFS tone near 100 Hz, 500 Hz band, OSR 512 (model, block parameters from this corner) | at least 84 |  | dB |  |  |  | not measured |
| power-down analog supply current stretch goal (whole circuit on transistors) | at most 0.2 | 0.10318 | uA | ff_hot | 0.10318 | 0.10318 | met on the schematic (stretch) |
| residual input offset after chopping, untrimmed, \|mean\| + 3 sigma over mismatch (extracted first integrator) | at least -100, at most 100 | 1042.9 | uV | tt, 3sigma of 30 samples | -934.04 | 1042.9 | missed on the schematic |
| first-integrator differential loop phase margin, integration phase (extracted first integrator) | at least 60 | 86.55 | deg | ff_hot | 86.55 | 90.88 | met on the schematic |
| ota1 incremental gain at the 0.5 V differential swing edge, ff 85 C, VDDA 1.14 V (review R1) | at least 60 | 45.488 | dB | ff_hot vdd=1.14 | 45.488 | 45.488 | missed on the schematic |
