| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| f0 | at least 950, at most 1050 | 965.46 | kHz | ff_3v0_85c | 965.46 | 1012.7 | met |
| q | at least 3.247, at most 4.393 | 3.7156 |  | ss_3v0_85c | 3.7156 | 3.826 | met |
| gain | at least 83.9, at most 86.9 | 86.586 | dBohm | ff_3v0_85c | 84.518 | 86.586 | met |
| hd3 | at most -50 | -50.943 | dBc | ff_bcs_m40c | -69.246 | -50.943 | met |
| noise | at most 10 | 9.5408 | pA/rtHz | ss_3v0_85c | 7.3224 | 9.5408 | met |
| headroom | at least 50 | -207.03 | mV | ss_3v0_85c | -207.03 | 142.63 | missed |
| startup | at most 100 | 34.064 | us | ss_3v0_85c | 0 | 34.064 | met |
| f0_mismatch_slow | at least 950, at most 1050 | 1027.2 | kHz | slow sample 7 | 990.24 | 1027.2 | met |
| gain_mismatch_slow | at least 83.9, at most 86.9 | 84.389 | dBohm | slow sample 2 | 84.389 | 84.674 | met |
