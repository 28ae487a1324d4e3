"""Response: trim search, then f0, Q and centre gain from an AC run at the corner."""

from .. import measure, ngspice
from .common import deck, dut, emit, fixture, main, search


def response(where):
    code = search(where)
    body = dut() + "\n" + fixture(idc="5u", iac=1, code=code)
    control = "ac dec 400 300k 3meg\nwrdata response.txt v(bp)\n"
    ngspice.run(deck(where, "response", body, control), where.directory, name="response")
    data = ngspice.read_wrdata(where.directory / "response.txt", ["v(bp)"])
    f0, peak = measure.peak(data["scale"], data["v(bp)"])
    emit("code", code)
    emit("f0_khz", f0 / 1e3)
    emit("q", measure.q_factor(data["scale"], data["v(bp)"]))
    emit("gain_dbohm", measure.gain_dbohm(peak))


if __name__ == "__main__":
    main(response)
