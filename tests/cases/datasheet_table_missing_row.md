| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| shortest path, band 0 | at most 5 | 4.177 | ns | ss temp=85 | 2.1305 | 4.177 | met on the schematic |
| random jitter at 100 MHz, an estimate | at most 10 |  | ps rms |  |  |  | not measured |
| static phase error at ss | at least -50, at most 50 | -61.5 | ps | ss | -61.5 | -61.5 | missed (stretch) |
| largest up/down current mismatch | at most 3 | 3.4 | % | ff temp=85 | 0.2 | 3.4 | missed |
