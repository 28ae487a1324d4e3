"""Response: trim search, then f0, Q and centre gain from an AC run at the corner, in the dark and at 5 uA."""

from .. import measure
from .common import PHOTOCURRENTS, ac, emit, label, main, search, seed


def measure_response(where, code, idc, start, name="response"):
    """f0, Q and centre gain of one AC run, printed for the log and emitted for signoff."""
    frequency, response = ac(where, code, idc, start, name)
    f0, peak = measure.peak(frequency, response)
    q = measure.q_factor(frequency, response)
    gain = measure.gain_dbohm(peak)
    print(f"response at {label(idc)}, code {code}: f0 {f0 / 1e3:.2f} kHz, Q {q:.4f}, "
          f"gain {gain:.3f} dBohm", flush=True)
    emit("f0_khz", f0 / 1e3)
    emit("q", q)
    emit("gain_dbohm", gain)


def response(where):
    code = search(where)
    emit("code", code)
    start = seed(where, code)
    for idc in PHOTOCURRENTS:
        measure_response(where, code, idc, start)


if __name__ == "__main__":
    main(response)
