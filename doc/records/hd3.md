# HD3 of the model filter

Made by `make sweep-hd3` on commit d724525, 2026-12-26, which ran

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
| 2 | -90.1 | -87.5 | -90.1 |
| 5 | -74.3 | -71.7 | -74.3 |
| 10 | -62.4 | -59.8 | -62.4 |
| 15 | -55.8 | -53.3 | -55.8 |
| 20 | -51.6 | -49.2 | -51.6 |
| 10, transistors | -62.4 | -59.9 | -62.4 |

## Against DC photocurrent, at 10 uA peak

| DC (uA) | tt | slow | fast |
|---|---|---|---|
| 0 | -62.4 | -59.8 | -62.4 |
| 1 | -62.4 | -59.8 | -62.4 |
| 2.5 | -62.4 | -59.8 | -62.4 |
| 5 | -62.4 | -59.8 | -62.4 |
| 0, transistors | -62.5 | -59.9 | -62.4 |

## Failed runs

None.
