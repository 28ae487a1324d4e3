make crossings on commit f875381, 2026-12-26

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| f0 | at least 950, at most 1050 | 982.99 | kHz | ss_split_3v0_85c | 982.99 | 1014.1 | met |
| q | at least 3.247, at most 4.393 | 3.6933 |  | ss_3v0_85c | 3.6933 | 3.9411 | met |
| gain | at least 83.9, at most 86.9 | 84.275 | dBohm | ss_3v0_85c | 84.275 | 86.503 | met |
| hd3 | at most -50 | -51.053 | dBc | ff_split_m40c | -70.108 | -51.053 | met |
| swing_headroom | at least 0 | 19.396 | mV | ss_split_3v0_85c | 19.396 | 77.872 | met |
| noise | at most 10 | 9.1317 | pA/rtHz | ss_split_3v0_85c | 6.0495 | 9.1317 | met |
| headroom | at least 50 | 64.436 | mV | ss_split_3v0_85c | 64.436 | 115.98 | met |
| startup | at most 100 |  | us |  |  |  | not measured |
| headroom_code15 | at least 50 | -743.46 | mV | ss_split_3v0_85c | -743.46 | 125.82 | missed |
| lock_error | at most 10 | 2.741 | mV | fast | 0.766 | 2.741 | met |
| supply_rejection | at most -40 | -43.14 | dB | ss_split_3v0_85c | -58.875 | -43.14 | met |
| f0_mismatch_slow | at least 950, at most 1050 | 985.66 | kHz | slow sample 9 | 985.66 | 1013.9 | met |
| gain_mismatch_slow | at least 83.9, at most 86.9 | 84.391 | dBohm | slow sample 1 | 84.391 | 84.708 | met |
| q_mismatch_slow | at least 3.247, at most 4.393 | 3.7504 |  | slow sample 6 | 3.7504 | 3.8078 | met |
| f0_mismatch_fast | at least 950, at most 1050 | 977.05 | kHz | fast sample 6 | 977.05 | 1020 | met |
| q_mismatch_fast | at least 3.247, at most 4.393 | 3.9197 |  | fast sample 3 | 3.8554 | 3.9197 | met |
| gain_mismatch_fast | at least 83.9, at most 86.9 | 86.49 | dBohm | fast sample 9 | 86.081 | 86.49 | met |
