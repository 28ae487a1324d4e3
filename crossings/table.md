make crossings on commit dc173f8, 2026-12-25

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| f0 | at least 950, at most 1050 | 964.53 | kHz | ss_3v0_85c | 964.53 | 1009.7 | met |
| q | at least 3.247, at most 4.393 | 3.5029 |  | ss_3v0_85c | 3.5029 | 3.8606 | met |
| gain | at least 83.9, at most 86.9 | 84.15 | dBohm | ss_3v0_85c | 84.15 | 86.319 | met |
| hd3 | at most -50 | -48.55 | dBc | ss_3v0_85c | -70.158 | -48.55 | missed |
| noise | at most 10 | 9.7133 | pA/rtHz | ff_wcs_85c | 7.3518 | 9.7133 | met |
| headroom | at least 50 | -352.77 | mV | ss_3v0_85c | -352.77 | 132.53 | missed |
| startup | at most 100 |  | us |  |  |  | not measured |
| headroom_code15 | at least 50 | -1064.6 | mV | ff_3v0_85c | -1064.6 | 145.93 | missed |
| lock_error | at most 10 | 5.154 | mV | ff_3v0_85c | 0.124 | 5.154 | met |
| supply_rejection | at most -40 | -24.771 | dB | ss_3v0_85c | -43.328 | -24.771 | missed |
| f0_mismatch_slow | at least 950, at most 1050 | 1016.4 | kHz | slow sample 7 | 991.56 | 1016.4 | met |
| gain_mismatch_slow | at least 83.9, at most 86.9 | 84.136 | dBohm | slow sample 4 | 84.136 | 84.448 | met |
| q_mismatch_slow | at least 3.247, at most 4.393 | 3.6378 |  | slow sample 4 | 3.6378 | 3.7044 | met |
| f0_mismatch_fast | at least 950, at most 1050 | 974.92 | kHz | fast sample 7 | 974.92 | 1016.2 | met |
| q_mismatch_fast | at least 3.247, at most 4.393 | 3.861 |  | fast sample 10 | 3.7959 | 3.861 | met |
| gain_mismatch_fast | at least 83.9, at most 86.9 | 86.402 | dBohm | fast sample 8 | 86.005 | 86.402 | met |
