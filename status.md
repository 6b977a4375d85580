| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lock | at most 600 | 348.87 | ns | tt_1v80_27 | 348.87 | 348.87 | passed |
