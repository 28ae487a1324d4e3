"""Headroom and lock: smallest Vds - Vdsat of the saturated devices and the lock error x - vref, at rest, at the trimmed code and at code 15."""

from .. import ngspice, netlist
from .common import TOP, deck, dut, emit, fixture, main, search, seed

# devices that work in triode by design
TRIODE = {
    "ota_gyrator": {"xm3", "xm4"},
    "ota_resistor": {"xm3", "xm4"},
    "ota_replica": {"xm3", "xm4"},
    "bias_trim": {"xsw0", "xsw1", "xsw2", "xsw3"},
}
# below this a device is off (a DAC leg whose switch is open, a clamp at rest) and needs no saturation
OFF = 10e-9
SHOWN = 5
# the top code draws the most current, so the stacks are fullest there
TOP_CODE = 15
# the replica's output against vref: the error amplifier holds it there while the lock regulates
LOCK = ("v(xdut.xbias.x)", "v(xdut.vref)")


def conducting(margins, currents, paths):
    """(margin, path) of every device whose current reaches OFF; off devices are listed and left out."""
    table = []
    for path in paths:
        if abs(currents[path]) < OFF:
            print(f"headroom {path}: off, {currents[path] * 1e9:.2f} nA", flush=True)
            continue
        table.append((margins[path], path))
    if not table:
        raise ValueError("no conducting device to judge")
    return table


def margin_table(values, paths):
    """(Vds - Vdsat, path) of every device that conducts, from an operating point's printed values."""
    margins = {path: values[f"@{path}[vds]"] - values[f"@{path}[vdss]"] for path in paths}
    currents = {path: values[f"@{path}[ids]"] for path in paths}
    return conducting(margins, currents, paths)


def saturated(where):
    """Every MOS device of the DUT that must stay saturated, as netlist.devices gives them."""
    return [d for d in netlist.devices([where.netlist, TOP]) if d[2] not in TRIODE.get(d[1], set())]


def lock_error(values):
    """x - vref in volts from the operating point's printed node voltages."""
    return values[LOCK[0]] - values[LOCK[1]]


def margins(where, code, devices):
    """(smallest Vds - Vdsat, lock error) at rest at the code, both in volts."""
    start = seed(where, code, name=f"seed_{code}")
    body = dut() + "\n" + fixture(idc="5u", iac=None, code=code) + start
    probes = [f"print @{path}[vds] @{path}[vdss] @{path}[ids]" for path, _, _, _ in devices]
    probes.append("print " + " ".join(LOCK))
    log = ngspice.run(deck(where, f"headroom at code {code}", body, "op\n" + "\n".join(probes)),
                      where.directory, name=f"headroom_{code}")
    names = [f"@{path}[{item}]" for path, _, _, _ in devices for item in ("vds", "vdss", "ids")]
    values = ngspice.read_figures(log, names + list(LOCK))
    table = sorted(margin_table(values, [path for path, _, _, _ in devices]))
    for margin, path in table[:SHOWN]:
        print(f"headroom at code {code}, {path}: {margin * 1e3:.0f} mV", flush=True)
    error = lock_error(values)
    print(f"lock at code {code}: x - vref = {error * 1e3:.2f} mV", flush=True)
    return table[0][0], error


def headroom(where):
    code = search(where)
    devices = saturated(where)
    emit("code", code)
    margin, error = margins(where, code, devices)
    top_margin, top_error = margins(where, TOP_CODE, devices)
    emit("margin_mv", margin * 1e3)
    emit("margin_code15_mv", top_margin * 1e3)
    # the row takes the size of the error, so both are printed under one name
    emit("lock_error_mv", abs(error) * 1e3)
    emit("lock_error_mv", abs(top_error) * 1e3)


if __name__ == "__main__":
    main(headroom)
