| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Upper trip, rail rising, extracted core | at least 2.75, at most 3.25 | 3.0657 | V | ss_0C | 3.055 | 3.0657 | met on the schematic |
| Upper-trip sigma at the rail, untrimmed | at most 0.025 | 0.010064 | V | tt_27C, sigma of 30 samples | 0.010064 | 0.010064 | met on the schematic |
| Upper-trip sigma at the rail, stretch | at most 0.01 | 0.010064 | V | tt_27C, sigma of 30 samples | 0.010064 | 0.010064 | missed on the schematic (stretch) |
| Rail back in 2.70 to 3.35 V with correct shunt switching after PD release | at most 50 | 23.158 | us | ss_0C | 11.446 | 23.158 | met on the schematic |
| Real-number model against transistors, upper trip | at most 0.015 |  | V |  |  |  | not measured |
| Worst setup slack at slow and fast corners, 5% derate | at least 0 | 598.58 | ns | tt_27C | 598.58 | 598.58 | met |
| Peak shunt gate voltage during 0 to 2.6 V rail ramps of 35 us and 5 ms | at most 0.4 | 0.24088 | V | ss_0C ramp=35u | 0.075514 | 0.24088 | met on the schematic |
| Peak shunt gate voltage during a 5 ms rail ramp, 30 mismatch samples | at most 0.4 | 0.11549 | V | ff_70C ramp=5m sample 2 | 0.06685 | 0.11549 | met on the schematic |
| Comparator delay, rising output, 65 mV/us input ramp | at most 0.3 | 0.2884 | us | tt_27C | 0.2884 | 0.2884 | met on the schematic |
| Comparator delay, rising output, 65 mV/us input ramp | at most 0.5 | 0.43216 | us | ss_0C | 0.27027 | 0.43216 | met on the schematic |
