| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output error 40 ns after a reversal | at most 0.8 | 0.521 | mV | ss_m40C_1v71 | 0.053 | 0.521 | met |
| Phase margin of the differential loop | at least 60 | 65.8 | deg | ff_85C_1v89 | 65.8 | 71.2 | met |
| Supply current of the amplifier | at least 1000, at most 2600 | 1260.7 | uA | ss_m40C_1v71 | 1260.7 | 2177.4 | met |
| Offset before trim, sigma | | 1.62 | mV | | 1.62 | 1.62 | reported |
| Demodulated SNDR (model) | at least 56 | - | dB | | - | - | pending |
