| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-power quiescent power, both supplies | at most 80 | 71.067 | mW | tt | 71.067 | 71.067 | met on the schematic |
| Peak \|Vgs\|, \|Vgd\| or \|Vds\| of any sg13_lv device, drive up to 6 dB past high-power compression, and disabled | at most 1.65 | 1.5084 | V | ss_hot vdd=3.6 | 1.4498 | 1.5084 | met on the schematic |
| Model two-tone IM3 at 4 dBm per tone, high-power mode | at most -30 |  | dBc |  |  |  | not measured (stretch) |
