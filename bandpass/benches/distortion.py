"""Distortion: HD3 of v(bp) for 10 uA peak at 1 MHz on 5 uA DC, and the smallest Vds - Vdsat over a period of that tone on 0 and 5 uA DC."""

from .. import measure, ngspice
from .common import PHOTOCURRENTS, deck, dut, emit, fixture, label, main, search, seed
from .headroom import SHOWN, conducting, saturated

TONE = 1e6
AMPLITUDE = "10u"
SETTLE = 20e-6
PERIODS = 10
# the DC photocurrent of the HD3 row
HD3_DC = "5u"


def swing_probes(paths, start, stop):
    """Control lines that save each device's Vds, Vdsat and current and measure their worst over start..stop."""
    lines = ["save v(bp)"]
    for path in paths:
        lines.append(f"save @{path}[vds] @{path}[vdss] @{path}[ids]")
    measures = []
    for index, path in enumerate(paths):
        measures += [f"let margin{index} = @{path}[vds] - @{path}[vdss]",
                     f"meas tran swing{index} min margin{index} from={start:g} to={stop:g}",
                     f"let magnitude{index} = abs(@{path}[ids])",
                     f"meas tran current{index} min magnitude{index} from={start:g} to={stop:g}"]
    return lines, measures


def swing_table(values, paths):
    """(smallest Vds - Vdsat over the period, path) of every device that conducts throughout it."""
    margins = {path: values[f"swing{index}"] for index, path in enumerate(paths)}
    currents = {path: values[f"current{index}"] for index, path in enumerate(paths)}
    return sorted(conducting(margins, currents, paths))


def transient(where, code, idc, start, paths):
    """v(bp) and the swing table of one transient of the tone on idc of DC photocurrent."""
    stop = SETTLE + (PERIODS + 0.5) / TONE
    last = (SETTLE + (PERIODS - 1) / TONE, SETTLE + PERIODS / TONE)
    saves, measures = swing_probes(paths, *last)
    name = f"distortion_{idc}"
    body = dut() + "\n" + fixture(tran=f"sin({idc} {AMPLITUDE} {TONE:g})", code=code) + start
    control = "\n".join([*saves, f"tran 2n {stop:g} 0 2n", f"wrdata {name}.txt v(bp)", *measures]) + "\n"
    log = ngspice.run(deck(where, f"distortion on {label(idc)}", body, control), where.directory, name=name)
    names = [f"{kind}{index}" for index in range(len(paths)) for kind in ("swing", "current")]
    table = swing_table(ngspice.read_figures(log, names), paths)
    data = ngspice.read_wrdata(where.directory / f"{name}.txt", ["v(bp)"])
    return data, table


def distortion(where):
    code = search(where)
    start = seed(where, code)
    paths = [path for path, _, _, _ in saturated(where)]
    emit("code", code)
    for idc in PHOTOCURRENTS:
        data, table = transient(where, code, idc, start, paths)
        for margin, path in table[:SHOWN]:
            print(f"swing headroom on {label(idc)}, {path}: {margin * 1e3:.0f} mV", flush=True)
        emit("swing_margin_mv", table[0][0] * 1e3)
        if idc == HD3_DC:
            swing = abs(measure.tone(data["scale"], data["v(bp)"], TONE, SETTLE, PERIODS))
            emit("swing_mv", swing * 1e3)
            emit("hd3_dbc", measure.hd3_dbc(data["scale"], data["v(bp)"], TONE, SETTLE, PERIODS))


if __name__ == "__main__":
    main(distortion)
