"""Every trim code at the corner's own supply and temperature, 5 uA: f0, Q and centre gain."""

from .. import measure
from ..trim import CODES
from .common import ac, emit, main, search, seed

IDC = "5u"


def first_lines(error, count=3):
    lines = [line.strip() for line in str(error).splitlines() if line.strip()]
    return " | ".join([type(error).__name__] + lines[:count])


def codes(where):
    chosen = search(where)
    emit("code", chosen)

    # A code that fails is printed with its error and the others still run.
    failed = []
    for code in CODES:
        try:
            start = seed(where, code, name=f"seed_code{code}")
            frequency, response = ac(where, code, IDC, start, f"code{code}")
            f0, peak = measure.peak(frequency, response)
            q = measure.q_factor(frequency, response)
            gain = measure.gain_dbohm(peak)
        except Exception as error:
            failed.append(code)
            print(f"code {code} failed: {first_lines(error)}", flush=True)
            continue
        print(f"code {code}: f0 {f0 / 1e3:.3f} kHz, Q {q:.4f}, gain {gain:.3f} dBohm", flush=True)

    if failed:
        raise RuntimeError(f"codes {', '.join(map(str, failed))} failed")


if __name__ == "__main__":
    main(codes)
