| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA1 DC gain (extracted) | at least 60 | 61.25 | dB | ff_hot | 61.25 | 70.5 | met |
