"""Power: supply current of the IP in a transient with the 10 uA tone on 5 uA DC, averaged over whole periods."""

import numpy as np

from .. import measure, ngspice
from .common import deck, dut, emit, fixture, main, search, seed

TONE = 1e6
SETTLE = 10e-6
PERIODS = 10


def power(where):
    code = search(where)
    stop = SETTLE + (PERIODS + 0.5) / TONE
    # The photodiode hangs on the bench's own vdd node, so Vsense carries the IP's current alone.
    start = seed(where, code)
    body = (dut("vdd_ip") + "\nVsense vdd vdd_ip 0\n" + fixture(tran=f"sin(5u 10u {TONE:g})", code=code)
            + start)
    control = f"save i(vsense)\ntran 2n {stop:g} 0 5n\nwrdata power.txt i(vsense)\n"
    ngspice.run(deck(where, "power", body, control), where.directory, name="power")
    data = ngspice.read_wrdata(where.directory / "power.txt", ["i(vsense)"])
    current = measure.mean(data["scale"], data["i(vsense)"], SETTLE, PERIODS / TONE)
    emit("code", code)
    emit("supply_ua", current * 1e6)
    emit("supply_mw", current * where.vdd * 1e3)


if __name__ == "__main__":
    main(power)
