| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| f0 | at least 950, at most 1050 | 958.31 | kHz | ss_3v0_85c | 958.31 | 1023.3 | met |
| q | at least 3.247, at most 4.393 | 3.6409 |  | ss_3v0_85c | 3.6409 | 3.8943 | met |
| gain | at least 83.9, at most 86.9 | 84.203 | dBohm | ff_wcs_85c | 84.203 | 86.534 | met |
| hd3 | at most -50 | -52.101 | dBc | ff_bcs_m40c | -69.984 | -52.101 | met |
| noise | at most 10 | 9.7465 | pA/rtHz | ff_wcs_85c | 7.2857 | 9.7465 | met |
| headroom | at least 50 | -207.72 | mV | ss_3v0_85c | -207.72 | 142.88 | missed |
| startup | at most 100 |  | us |  |  |  | not measured |
| headroom_code15 | at least 50 | -382.06 | mV | fast | -382.06 | 158.89 | missed |
| f0_mismatch_slow | at least 950, at most 1050 | 955.21 | kHz | slow sample 7 | 955.21 | 1002.7 | met |
| gain_mismatch_slow | at least 83.9, at most 86.9 | 84.362 | dBohm | slow sample 10 | 84.362 | 84.772 | met |
| q_mismatch_slow | at least 3.247, at most 4.393 | 3.6743 |  | slow sample 2 | 3.6743 | 3.7368 | met |
| f0_mismatch_fast | at least 950, at most 1050 | 983.47 | kHz | fast sample 4 | 983.47 | 1015 | met |
| q_mismatch_fast | at least 3.247, at most 4.393 | 3.9096 |  | fast sample 4 | 3.8486 | 3.9096 | met |
| gain_mismatch_fast | at least 83.9, at most 86.9 | 86.516 | dBohm | fast sample 4 | 86.139 | 86.516 | met |
