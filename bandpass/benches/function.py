"""Function: the whole circuit in a transient, 10 uA at its centre frequency, 10 uA at three times that, 5 uA DC."""

from .. import measure, ngspice
from .common import deck, dut, emit, fixture, main, search

SETTLE = 20e-6
PERIODS = 10
TONE_PEAK = 10e-6


def function(where):
    code = search(where)
    body = dut() + "\n" + fixture(idc="5u", iac=1, code=code)
    control = "ac dec 400 300k 3meg\nwrdata centre.txt v(bp)\n"
    ngspice.run(deck(where, "function centre", body, control), where.directory, name="centre")
    data = ngspice.read_wrdata(where.directory / "centre.txt", ["v(bp)"])
    centre, _ = measure.peak(data["scale"], data["v(bp)"])
    centre = float(f"{centre:.6g}")

    # half a period past the window, so rounding never cuts the record short
    stop = SETTLE + (PERIODS + 0.5) / centre
    body = (dut() + "\n" + fixture(tran=f"sin(5u {TONE_PEAK:g} {centre:.6g})", code=code)
            + f"* interferer at three times the centre\nIint vdd bp sin(0 {TONE_PEAK:g} {3 * centre:.6g})\n")
    control = f"save v(bp)\ntran 2n {stop:.6g} 0 2n\nwrdata function.txt v(bp)\n"
    ngspice.run(deck(where, "function", body, control), where.directory, name="function")
    data = ngspice.read_wrdata(where.directory / "function.txt", ["v(bp)"])
    amplitude = abs(measure.tone(data["scale"], data["v(bp)"], centre, SETTLE, PERIODS))
    emit("code", code)
    emit("centre_khz", centre / 1e3)
    emit("gain_dbohm", measure.gain_dbohm(amplitude / TONE_PEAK))


if __name__ == "__main__":
    main(function)
