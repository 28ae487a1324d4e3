# HD3 of the model filter

Made by `make sweep-hd3` on commit 3be05c8, 2026-12-25, which ran

    signoff sim signoff/bandpass.toml model_hd3 --corner tt --out build/work_hd3/tt
    signoff sim signoff/bandpass.toml model_hd3 --corner slow --out build/work_hd3/slow
    signoff sim signoff/bandpass.toml model_hd3 --corner fast --out build/work_hd3/fast

Each corner's model is fitted by the model bench at that corner and trim code. Every figure is
HD3 of v(bp) at 1 MHz in dBc, by DFT over 10 periods after 20 us. The transistor figure is the
extracted filter at 10 uA peak on 5 uA DC, the condition of the distortion bench, for the
amplitude curve, and at 10 uA peak on 0 uA DC for the DC curve.

The model's third-order term is an odd cubic about zero differential input, so the DC
photocurrent, which only moves g3's input by about 25 mV at 5 uA, leaves the model's HD3 flat.
The transistor points at 0 and 5 uA show how far the transistors' HD3 depends on it.

## Against amplitude, on 5 uA DC

| Peak (uA) | tt | slow | fast |
|---|---|---|---|
| 2 | -91.2 | -88.3 | -91.1 |
| 5 | -75.3 | -72.4 | -75.2 |
| 10 | -63.4 | -60.5 | -63.2 |
| 15 | -56.8 | -53.9 | -56.4 |
| 20 | -52.4 | -49.7 | -51.9 |
| 10, transistors | -63.4 | -60.4 | -63.0 |

## Against DC photocurrent, at 10 uA peak

| DC (uA) | tt | slow | fast |
|---|---|---|---|
| 0 | -63.4 | -60.5 | -63.2 |
| 1 | -63.4 | -60.5 | -63.2 |
| 2.5 | -63.4 | -60.5 | -63.2 |
| 5 | -63.4 | -60.5 | -63.2 |
| 0, transistors | -63.3 | -60.4 | -63.0 |

## Failed runs

None.
