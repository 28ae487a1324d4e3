"""Supply rejection: transfer of 1 V of AC on vdd to bp and to the bias lines, at 0 and 5 uA DC."""

import math

import numpy as np

from .. import ngspice
from .common import PHOTOCURRENTS, deck, dut, emit, fixture, label, main, search, seed

FREQUENCY = 1e6
# below f0 vref carries the supply through its divider
LOW_FREQUENCIES = (10e3, 100e3)
SUPPLY = "v(vdd)"
OUTPUT = "v(bp)"
BIAS = ("v(xdut.vref)", "v(xdut.vtail)", "v(xdut.vcasn)", "v(xdut.vcasp)")


class TransferError(ValueError):
    pass


def transfer_db(path, nodes, frequency):
    """20 log10 |v / v(vdd)| of each node at the sweep point on the frequency, from an AC wrdata file."""
    data = ngspice.read_wrdata(path, [*nodes, SUPPLY])
    at = np.flatnonzero(np.isclose(data["scale"], frequency, rtol=1e-6, atol=0.0))
    if at.size != 1:
        raise TransferError(f"{path}: {at.size} sweep points at {frequency:g} Hz, not one")
    for node in (*nodes, SUPPLY):
        if not np.iscomplexobj(data[node]):
            raise TransferError(f"{path}: {node} is real; an AC result is complex")

    reference = complex(data[SUPPLY][at[0]])
    if reference == 0:
        raise TransferError(f"{path}: no AC on vdd at {frequency:g} Hz")
    found = {}
    for node in nodes:
        ratio = abs(complex(data[node][at[0]]) / reference)
        if ratio == 0:
            raise TransferError(f"{path}: {node} is exactly zero at {frequency:g} Hz")
        found[node] = 20.0 * math.log10(ratio)
    return found


def circuit(idc, code):
    return dut() + "\n" + fixture(idc=idc, iac=None, code=code, supply_ac=1)


def supply(where):
    code = search(where)
    emit("code", code)

    start = seed(where, code)

    for idc in PHOTOCURRENTS:
        name = f"supply_{idc}"
        body = circuit(idc, code) + start
        control = (f"ac dec 10 {LOW_FREQUENCIES[0]:g} {FREQUENCY:g}\n"
                   f"wrdata {name}.txt {' '.join((OUTPUT, SUPPLY, *BIAS))}\n")
        ngspice.run(deck(where, f"supply rejection at {label(idc)}", body, control), where.directory, name=name)

        path = where.directory / f"{name}.txt"
        for frequency in LOW_FREQUENCIES:
            low = transfer_db(path, [OUTPUT], frequency)
            print(f"supply to bp at {label(idc)}, {frequency / 1e3:g} kHz: {low[OUTPUT]:.2f} dB", flush=True)
        high = transfer_db(path, [OUTPUT, *BIAS], FREQUENCY)
        for node in BIAS:
            print(f"supply to {node[2:-1]} at {label(idc)}, 1 MHz: {high[node]:.2f} dB", flush=True)
        print(f"supply to bp at {label(idc)}, 1 MHz: {high[OUTPUT]:.2f} dB", flush=True)
        emit("rejection_db", high[OUTPUT])


if __name__ == "__main__":
    main(supply)
