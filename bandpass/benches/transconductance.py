"""One OTA's Gm and phase at 1 MHz, biased by the schematic bias_trim at code 7.

Usage (run by signoff): python3 -m bandpass.benches.transconductance ota_gyrator|ota_resistor
"""

import math
import sys

import numpy as np

from .. import ngspice
from ..fixture import SINK
from .common import ROOT, emit, main
from .ota import TONE, bench

CODE = 7
CELLS = ("ota_gyrator", "ota_resistor")
IDEAL_REFERENCE = "Iref iref 0 10u"


class GmError(ValueError):
    pass


def gm_phase(frequency, current, tone=TONE):
    """Gm in uS and phase in degrees from the output current for 1 V of AC input, at the tone."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    current = np.atleast_1d(np.asarray(current))
    if frequency.ndim != 1 or frequency.size != current.size or frequency.size == 0:
        raise GmError(f"{frequency.size} frequencies against {current.size} currents")
    if not np.iscomplexobj(current):
        raise GmError("the output current is real; an AC result is complex")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(current))):
        raise GmError("NaN or infinite values")
    at = np.flatnonzero(np.isclose(frequency, tone, rtol=1e-6, atol=0.0))
    if at.size != 1:
        raise GmError(f"the sweep has {at.size} points at {tone:g} Hz, not one")
    value = complex(current[at[0]])
    if abs(value) == 0.0:
        raise GmError("no output current")
    phase = math.degrees(math.atan2(value.imag, value.real))
    # Antiphase means swapped inputs or a mirror that inverts, which a magnitude row would pass.
    if abs(phase) > 90.0:
        raise GmError(f"output current in antiphase ({phase:.1f} deg): inputs or output swapped")
    return abs(value) * 1e6, phase


def cells(where, cell):
    """The DUT as signoff gives it, the schematic lock with its replica and the other OTA's schematic."""
    includes = [where.netlist.resolve(), ROOT / "build" / "bias_trim.spice", ROOT / "build" / "ota_replica.spice"]
    includes += [ROOT / "build" / f"{other}.spice" for other in CELLS if other != cell]
    missing = [str(path) for path in includes if not path.is_file()]
    if missing:
        raise FileNotFoundError(f"missing netlists: {', '.join(missing)} (make netlists)")
    path = where.directory / f"{cell}_cells.spice"
    path.write_text("".join(f".include {path}\n" for path in includes))
    return path


def deck(where, cell, control=None, start=""):
    if control is None:
        control = (f"ac lin 1 {TONE:g} {TONE:g}\n"
                   "let y = i(vout)\n"
                   f"wrdata {cell}_ac.txt y\n")
    text = bench(cell, CODE, "dc 0 ac 1", control, where.header.resolve(), cells(where, cell), where.vdd)
    if IDEAL_REFERENCE not in text:
        raise RuntimeError(f"the OTA bench no longer has '{IDEAL_REFERENCE}' to replace")
    sink = "\n".join(["Vss vss 0 0", f"Biref iref vss I = {SINK}", "Rref iref vss 10meg"])
    return text.replace(IDEAL_REFERENCE, sink).replace("\n.control\n", "\n" + start + ".control\n", 1)


def run(where, cell):
    # the lock alone converges from zero at some corners only, so the AC run starts from its point
    start = ngspice.converged_point(lambda guess, control: deck(where, cell, control, guess),
                                    where.directory, f"{cell}_point")
    ngspice.run(deck(where, cell, start=start), where.directory, name=f"{cell}_gm")
    data = ngspice.read_wrdata(where.directory / f"{cell}_ac.txt", ["y"])
    gm, phase = gm_phase(data["scale"], data["y"])
    print(f"{cell} at {where.name}, code {CODE}, {where.vdd:g} V, {where.temp:g} C")
    emit("gm_us", gm)
    emit("phase_deg", phase)


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in CELLS:
        sys.exit(f"usage: python3 -m bandpass.benches.transconductance {'|'.join(CELLS)}")
    main(lambda where: run(where, sys.argv[1]))
