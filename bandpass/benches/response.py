"""Response: trim search, then f0, Q and centre gain from an AC run at the corner, in the dark and at 5 uA."""

from .. import measure, ngspice
from .common import PHOTOCURRENTS, deck, dut, emit, fixture, label, main, search, seed


def response(where):
    code = search(where)
    emit("code", code)
    start = seed(where, code)
    for idc in PHOTOCURRENTS:
        body = dut() + "\n" + fixture(idc=idc, iac=1, code=code) + start
        control = f"ac dec 400 300k 3meg\nwrdata response_{idc}.txt v(bp)\n"
        ngspice.run(deck(where, f"response at {label(idc)}", body, control), where.directory,
                    name=f"response_{idc}")
        data = ngspice.read_wrdata(where.directory / f"response_{idc}.txt", ["v(bp)"])
        f0, peak = measure.peak(data["scale"], data["v(bp)"])
        q = measure.q_factor(data["scale"], data["v(bp)"])
        gain = measure.gain_dbohm(peak)
        print(f"response at {label(idc)}, code {code}: f0 {f0 / 1e3:.2f} kHz, Q {q:.4f}, "
              f"gain {gain:.3f} dBohm", flush=True)
        emit("f0_khz", f0 / 1e3)
        emit("q", q)
        emit("gain_dbohm", gain)


if __name__ == "__main__":
    main(response)
