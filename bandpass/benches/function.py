"""Function: the whole circuit in a transient, 10 uA at its centre frequency, 10 uA at three times that, in the dark and at 5 uA DC."""

from .. import measure, ngspice
from .common import PHOTOCURRENTS, ac, deck, dut, emit, fixture, label, main, search, seed

SETTLE = 20e-6
PERIODS = 10
TONE_PEAK = 10e-6


def centre(where, code, idc, start):
    frequency, _ = measure.peak(*ac(where, code, idc, start, "centre"))
    return float(f"{frequency:.6g}")


def function(where):
    code = search(where)
    emit("code", code)
    start = seed(where, code)
    for idc in PHOTOCURRENTS:
        frequency = centre(where, code, idc, start)

        # half a period past the window, so rounding never cuts the record short
        stop = SETTLE + (PERIODS + 0.5) / frequency
        body = (dut() + "\n" + fixture(tran=f"sin({idc} {TONE_PEAK:g} {frequency:.6g})", code=code)
                + f"* interferer at three times the centre\nIint vdd bp sin(0 {TONE_PEAK:g} {3 * frequency:.6g})\n"
                + start)
        control = f"save v(bp)\ntran 2n {stop:.6g} 0 2n\nwrdata function_{idc}.txt v(bp)\n"
        ngspice.run(deck(where, f"function at {label(idc)}", body, control), where.directory,
                    name=f"function_{idc}")
        data = ngspice.read_wrdata(where.directory / f"function_{idc}.txt", ["v(bp)"])
        amplitude = abs(measure.tone(data["scale"], data["v(bp)"], frequency, SETTLE, PERIODS))
        gain = measure.gain_dbohm(amplitude / TONE_PEAK)
        print(f"function at {label(idc)}, code {code}: centre {frequency / 1e3:.2f} kHz, "
              f"gain {gain:.3f} dBohm", flush=True)
        emit("centre_khz", frequency / 1e3)
        emit("gain_dbohm", gain)


if __name__ == "__main__":
    main(function)
