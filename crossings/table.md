make crossings on commit 431dc85, 2026-12-25

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| f0 | at least 950, at most 1050 | 987.46 | kHz | ff_3v0_85c | 987.46 | 1010.4 | met |
| q | at least 3.247, at most 4.393 | 3.9458 |  | ff_bcs_m40c | 3.7017 | 3.9458 | met |
| gain | at least 83.9, at most 86.9 | 84.289 | dBohm | ss_3v0_85c | 84.289 | 86.489 | met |
| hd3 | at most -50 | -50.66 | dBc | ff_bcs_m40c | -69.16 | -50.66 | met |
| swing_headroom | at least 0 | 15.905 | mV | ff_3v0_85c | 15.905 | 56.018 | met |
| noise | at most 10 | 9.0132 | pA/rtHz | ss_3v0_85c | 6.0279 | 9.0132 | met |
| headroom | at least 50 | 64.467 | mV | ff_3v0_85c | 64.467 | 95.165 | met |
| startup | at most 100 | 89.751 | us | ss_3v0_85c | 8.9828 | 89.751 | met |
| headroom_code15 | at least 50 | 37.072 | mV | ff_3v0_85c | 37.072 | 97.913 | missed |
| lock_error | at most 10 | 2.668 | mV | fast | 1.472 | 2.668 | met |
| supply_rejection | at most -40 | -44.12 | dB | ff_wcs_85c | -67.933 | -44.12 | met |
| f0_mismatch_slow | at least 950, at most 1050 | 1016 | kHz | slow sample 5 | 986.53 | 1016 | met |
| gain_mismatch_slow | at least 83.9, at most 86.9 | 84.328 | dBohm | slow sample 5 | 84.328 | 84.644 | met |
| q_mismatch_slow | at least 3.247, at most 4.393 | 3.7413 |  | slow sample 10 | 3.7413 | 3.8196 | met |
| f0_mismatch_fast | at least 950, at most 1050 | 1028.7 | kHz | fast sample 9 | 976.43 | 1028.7 | met |
| q_mismatch_fast | at least 3.247, at most 4.393 | 3.9293 |  | fast sample 7 | 3.8472 | 3.9293 | met |
| gain_mismatch_fast | at least 83.9, at most 86.9 | 86.542 | dBohm | fast sample 6 | 85.965 | 86.542 | met |
