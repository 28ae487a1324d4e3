"""Late reference: the iref sink switches on 50 us after a 10 us supply ramp, with no resistor on the pin."""

import numpy as np

from .. import measure
from .common import PHOTOCURRENTS, dut, emit, fixture, label, main, search, seed
from .startup import NODES, TOLERANCE, WINDOW, locked, ramped, transient

RAMP = 10e-6
DELAY = 50e-6
EDGE = 1e-6
TAIL = 50e-6


def late(text, ramp=RAMP, delay=DELAY, edge=EDGE):
    """The ramped fixture with the sink held off until `delay` after the ramp, and no resistor on iref."""
    on = ramp + delay
    ramped_sink = f"min(time/{ramp:g},1)*"
    lines, gated, dropped = [], 0, 0
    for line in ramped(text, ramp).splitlines():
        words = line.split()
        name = words[0].lower() if words else ""
        # Drop the fixture's 10 MOhm, which draws about 0.25 uA from the pin while the sink waits.
        if name == "rref":
            dropped += 1
            continue
        if name == "biref" and ramped_sink in line:
            line = line.replace(ramped_sink, f"min(max((time-{on:g})/{edge:g},0),1)*")
            gated += 1
        lines.append(line)
    if gated != 1 or dropped != 1:
        raise RuntimeError("fixture lost its reference sink or the resistor on iref")
    return "\n".join(lines) + "\n"


def settle(times, values, target, t_zero):
    """Settling time after t_zero, or None when the record ends outside the band."""
    if not np.isfinite(values[-1]):
        raise measure.MeasureError("record ends on a value that is not finite")
    if abs(values[-1] - target) > TOLERANCE * abs(target):
        return None
    return measure.settle_time(times, values, target, TOLERANCE, t_zero=t_zero)


def late_reference(where):
    trimmed = search(where)
    on = RAMP + DELAY
    stop = on + EDGE + WINDOW
    for code in sorted({0, trimmed, 15}):
        start = seed(where, code, name=f"seed_{code}")
        for idc in PHOTOCURRENTS:
            target = locked(where, code, idc, start)
            body = dut() + "\n" + late(fixture(idc=idc, iac=None, code=code))
            data = transient(where, f"late_{code}_{idc}", f"late reference, code {code}, {label(idc)}",
                             body, RAMP, stop)
            times = data["scale"]
            tail = times >= times[-1] - TAIL
            vtail = data[NODES[0]][tail]
            print(f"late reference at code {code}, {label(idc)}: vtail {vtail.min():.4f} to {vtail.max():.4f} V "
                  f"over the last {TAIL * 1e6:g} us, locked {target[NODES[0]]:.4f} V", flush=True)
            found = [settle(times, data[node], target[node], on) for node in NODES]
            if None in found:
                node = NODES[found.index(None)]
                figure = times[-1] - on
                print(f"late reference at code {code}, {label(idc)}: {node} is not within "
                      f"{TOLERANCE:.0%} of its locked value at the end; printed as the record length after "
                      f"the sink switched on, a lower bound", flush=True)
            else:
                figure = max(found)
                print(f"late reference at code {code}, {label(idc)}: vtail {found[0] * 1e6:.1f} us, "
                      f"bp {found[1] * 1e6:.1f} us after the sink switched on", flush=True)
            emit("settle_us", max(figure, 0.0) * 1e6)


if __name__ == "__main__":
    main(late_reference)
