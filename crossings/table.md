make crossings on commit beeded0, 2026-12-26

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| f0 | at least 950, at most 1050 | 982.95 | kHz | ss_split_3v0_85c | 982.95 | 1014.2 | met |
| q | at least 3.247, at most 4.393 | 3.6959 |  | ss_3v0_85c | 3.6959 | 3.9392 | met |
| gain | at least 83.9, at most 86.9 | 84.282 | dBohm | ss_3v0_85c | 84.282 | 86.502 | met |
| hd3 | at most -50 | -51.122 | dBc | ff_split_m40c | -70.125 | -51.122 | met |
| swing_headroom | at least 0 | 20.073 | mV | ss_split_3v0_85c | 20.073 | 78.867 | met |
| noise | at most 10 | 9.1348 | pA/rtHz | ss_split_3v0_85c | 6.0495 | 9.1348 | met |
| headroom | at least 50 | 64.436 | mV | ss_split_3v0_85c | 64.436 | 115.98 | met |
| startup | at most 100 |  | us |  |  |  | not measured |
| startup_late_reference | at most 100 | 151 | us | ss_split_3v0_85c | 7.1445 | 151 | missed |
| headroom_code15 | at least 50 | -743.46 | mV | ss_split_3v0_85c | -743.46 | 125.82 | missed |
| lock_error | at most 10 | 2.741 | mV | fast | 0.766 | 2.741 | met |
| supply_rejection | at most -40 | -42.974 | dB | ff_split_m40c | -59.472 | -42.974 | met |
| f0_mismatch_slow | at least 950, at most 1050 | 984.73 | kHz | slow sample 2 | 984.73 | 1010.3 | met |
| gain_mismatch_slow | at least 83.9, at most 86.9 | 84.427 | dBohm | slow sample 7 | 84.427 | 84.697 | met |
| q_mismatch_slow | at least 3.247, at most 4.393 | 3.7381 |  | slow sample 3 | 3.7381 | 3.7977 | met |
| f0_mismatch_fast | at least 950, at most 1050 | 1026.2 | kHz | fast sample 6 | 975.61 | 1026.2 | met |
| q_mismatch_fast | at least 3.247, at most 4.393 | 3.9068 |  | fast sample 10 | 3.8396 | 3.9068 | met |
| gain_mismatch_fast | at least 83.9, at most 86.9 | 86.539 | dBohm | fast sample 2 | 85.966 | 86.539 | met |
