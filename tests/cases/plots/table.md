| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PCE at -6 dBm | at least 30 | 72.7 | % | ss_cold | 72.7 | 75.5 | met on the schematic |
| Peak VREC | at most 1.95 | 1.787 | V | ff_hot cstore=10p | 1.748 | 1.787 | met on the schematic |
| Model wake-up | at most 8 | 7.09 | us | ff_hot | 4.87 | 7.09 | missed on the schematic (stretch) |
