| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Reference voltage inside the drawn core, rail held at the corner's vdd, 1.236 V within 2% | at least 1.2113, at most 1.2607 | 1.237 | V | tt_27C | 1.2368 | 1.237 | met |
