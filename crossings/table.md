make crossings on commit 94b7982, 2026-12-25

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| f0 | at least 950, at most 1050 | 957.64 | kHz | ss_3v0_85c | 957.64 | 1024.9 | met |
| q | at least 3.247, at most 4.393 | 3.6474 |  | ss_3v0_85c | 3.6474 | 3.9006 | met |
| gain | at least 83.9, at most 86.9 | 84.396 | dBohm | slow | 84.396 | 86.335 | met |
| hd3 | at most -50 | -50.515 | dBc | ff_bcs_m40c | -70.686 | -50.515 | met |
| noise | at most 10 | 9.5077 | pA/rtHz | ss_3v0_85c | 7.5727 | 9.5077 | met |
| headroom | at least 50 | -131.3 | mV | ss_3v0_85c | -131.3 | 145.26 | missed |
| startup | at most 100 |  | us |  |  |  | not measured |
| headroom_code15 | at least 50 | -232.87 | mV | ff_3v0_85c | -232.87 | 158.76 | missed |
| f0_mismatch_slow | at least 950, at most 1050 | 1018.6 | kHz | slow sample 10 | 982.12 | 1018.6 | met |
| gain_mismatch_slow | at least 83.9, at most 86.9 | 84.218 | dBohm | slow sample 10 | 84.218 | 84.516 | met |
| q_mismatch_slow | at least 3.247, at most 4.393 | 3.6555 |  | slow sample 6 | 3.6555 | 3.7418 | met |
| f0_mismatch_fast | at least 950, at most 1050 | 1054 | kHz | fast sample 2 | 973.29 | 1054 | missed |
| q_mismatch_fast | at least 3.247, at most 4.393 | 3.9248 |  | fast sample 7 | 3.8315 | 3.9248 | met |
| gain_mismatch_fast | at least 83.9, at most 86.9 | 86.57 | dBohm | fast sample 7 | 85.893 | 86.57 | met |
