"""Distortion: HD3 of v(bp) for 10 uA peak at 1 MHz on 5 uA DC, by DFT over whole periods after settling."""

from .. import measure, ngspice
from .common import deck, dut, emit, fixture, main, search, seed

TONE = 1e6
SETTLE = 20e-6
PERIODS = 10


def distortion(where):
    code = search(where)
    stop = SETTLE + (PERIODS + 0.5) / TONE
    body = dut() + "\n" + fixture(tran=f"sin(5u 10u {TONE:g})", code=code) + seed(where, code)
    control = f"save v(bp)\ntran 2n {stop:g} 0 2n\nwrdata distortion.txt v(bp)\n"
    ngspice.run(deck(where, "distortion", body, control), where.directory, name="distortion")
    data = ngspice.read_wrdata(where.directory / "distortion.txt", ["v(bp)"])
    swing = abs(measure.tone(data["scale"], data["v(bp)"], TONE, SETTLE, PERIODS))
    emit("code", code)
    emit("swing_mv", swing * 1e3)
    emit("hd3_dbc", measure.hd3_dbc(data["scale"], data["v(bp)"], TONE, SETTLE, PERIODS))


if __name__ == "__main__":
    main(distortion)
