| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lock after power-down release, 5 MHz reference offset either way | at most 600 | 348.87 | ns | tt_1v80_27 ref_offset=-5000000.0 | 280.19 | 348.87 | met on the schematic |
| Bias settled before the pumps are enabled | at least 0 | -2.5 | ns | ss_1v62_m40 ref_offset=5000000.0 | -2.5 | 31.57 | missed on the schematic |
| Net pump current, mean + 3 sigma | at most 75 | 30.3 | uA | ss_1v62_m40, 3sigma of 30 samples | 30.3 | met on the schematic |
| Closed-loop bandwidth (model) | at least 12 |  | MHz |  |  |  | not measured |
| Tuning-node noise, an estimate \| from .noise | no limit | 61.2 | nV/rtHz | tt_1v80_27 | 58.4 | 61.2 | measured (stretch) |
