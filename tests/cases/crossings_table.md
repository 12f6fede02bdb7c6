| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Active static power at 3.0 V, rail below trip | at most 250 | 38.279 | uW | ff_70C_passives_high | 38.279 | 38.279 | met on the schematic |
| Phase margin of the reference amplifier loop | at least 45 | 41.2 | deg | ss_0C_passives_low | 41.2 | 41.2 | missed on the schematic |
