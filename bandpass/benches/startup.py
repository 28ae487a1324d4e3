"""Startup: vdd ramps from 0 in 10 us and in 1 ms at codes 0, 7 and 15, dark and at 5 uA; time until vtail and bp hold their locked values."""

from .. import measure, ngspice
from ..fixture import SINK
from .common import PHOTOCURRENTS, deck, dut, emit, fixture, label, main, seed

CODES = (0, 7, 15)
RAMPS = (10e-6, 1e-3)
WINDOW = 150e-6
TOLERANCE = 0.01
MAX_STEP = 50e-9
NODES = ("v(xdut.vtail)", "v(bp)")
# In lock the replica's output x is the error amplifier's virtual ground at vref, within a few mV.
# Out of lock the x clamp holds it 0.3 to 0.6 V low.
LOCK = ("v(xdut.xbias.x)", "v(xdut.vref)")
LOCK_ERROR = 0.1


def locked(where, code, idc, start):
    """Operating point at the code and photocurrent: the values a working start-up must reach."""
    body = dut() + "\n" + fixture(idc=idc, iac=None, code=code) + start
    log = ngspice.run(deck(where, f"locked point at code {code}, {label(idc)}", body,
                           "op\nprint " + " ".join(NODES + LOCK)),
                      where.directory, name=f"locked_{code}_{idc}")
    figures = ngspice.read_figures(log, list(NODES + LOCK))
    check_lock(figures, code)
    return figures


def check_lock(figures, code):
    error = figures[LOCK[0]] - figures[LOCK[1]]
    if abs(error) > LOCK_ERROR:
        raise RuntimeError(f"the operating point at code {code} is not locked: x - vref = {error * 1e3:.1f} mV")


def ramped(text, ramp):
    """The fixture with the supply, the trim pins and the reference sink all rising together."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == "biref":
            line = line.replace(SINK, f"min(time/{ramp:g},1)*{SINK}")
        elif words and (words[0].lower() == "vdd" or words[0].lower().startswith("vtrim")):
            value = words[3] if words[3] != "dc" else words[4]
            line = " ".join(words[:3]) + f" pwl(0 0 {ramp:g} {value})"
        lines.append(line)
    if sum("pwl(" in line for line in lines) != 5 or sum("min(time/" in line for line in lines) != 1:
        raise RuntimeError("fixture lost its supply, reference or trim sources")
    return "\n".join(lines) + "\n"


def transient(where, name, title, body, ramp, stop):
    """A transient from zero with uic, returning NODES against time."""
    # A 50 ns step limit carries the ramps through the sub-volt region at ff, -40 C and through the
    # slow corner's lock transient, where 80 ns steps stopped with 'timestep too small' on the iref node.
    control = (f"save {' '.join(NODES)}\ntran {ramp / 1000:g} {stop:g} 0 {min(stop / 2000, MAX_STEP):g} uic\n"
               f"wrdata {name}.txt {' '.join(NODES)}\n")
    ngspice.run(deck(where, title, body, control), where.directory, name=name)
    return ngspice.read_wrdata(where.directory / f"{name}.txt", list(NODES))


def startup(where):
    for code in CODES:
        start = seed(where, code, name=f"seed_{code}")
        targets = {idc: locked(where, code, idc, start) for idc in PHOTOCURRENTS}
        for idc, ramp in ((idc, ramp) for idc in PHOTOCURRENTS for ramp in RAMPS):
            target = targets[idc]
            stop = ramp + WINDOW
            body = dut() + "\n" + ramped(fixture(idc=idc, iac=None, code=code), ramp)
            data = transient(where, f"startup_{code}_{idc}_{ramp:g}",
                             f"startup, {ramp:g} s ramp, code {code}, {label(idc)}", body, ramp, stop)
            times = [measure.settle_time(data["scale"], data[node], target[node], TOLERANCE, t_zero=ramp)
                     for node in NODES]
            settle = max(times)
            print(f"startup at code {code}, {label(idc)}, {ramp * 1e6:g} us ramp: vtail {times[0] * 1e6:.1f} us, "
                  f"bp {times[1] * 1e6:.1f} us after the ramp", flush=True)
            emit("settle_us", max(settle, 0.0) * 1e6)


if __name__ == "__main__":
    main(startup)
