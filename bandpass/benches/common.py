"""What every command bench shares: the corner from signoff, the deck around the DUT, the trim code."""

import os
import sys
import traceback
from dataclasses import dataclass
from pathlib import Path

from .. import ngspice, trim
from ..fixture import fixture

ROOT = Path(__file__).resolve().parents[2]
TOP = ROOT / "spice" / "bandpass.spice"
# the photodiode's DC range, each end run by every bench that reads a figure of the filter
PHOTOCURRENTS = ("0", "5u")


@dataclass
class Corner:
    name: str
    directory: Path
    header: Path
    netlist: Path
    vdd: float
    temp: float


def corner():
    missing = [key for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                               "SIGNOFF_TEMP", "SIGNOFF_CORNER") if not os.environ.get(key)]
    if missing:
        raise RuntimeError(f"not run by signoff: {', '.join(missing)} unset")
    return Corner(name=os.environ["SIGNOFF_CORNER"], directory=Path(os.environ["SIGNOFF_DIR"]),
                  header=Path(os.environ["SIGNOFF_HEADER"]), netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                  vdd=float(os.environ["SIGNOFF_VDD"]), temp=float(os.environ["SIGNOFF_TEMP"]))


def dut(vdd_node="vdd"):
    return f"Xdut {vdd_node} vss bp iref trim0 trim1 trim2 trim3 bandpass"


def deck(where, title, body, control):
    """A deck with the corner's models and cells, the top level, the DUT and the bench body."""
    lines = [f"* {title}",
             f".include {where.header.resolve()}",
             f".include {where.netlist.resolve()}",
             f".include {TOP}",
             "",
             body.rstrip("\n"),
             "",
             *control_block(control)]
    return "\n".join(lines)


def control_block(control, first=()):
    """The .control block every deck ends with: one thread, wrdata with a header, then the run."""
    return [".control", *first, "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            control.rstrip("\n"), ".endc", ".end", ""]


def search(where, idc="5u"):
    """Trim code at 27 C and 3.3 V with the corner's models, as the part is trimmed in production."""
    cells = where.directory / "trim_cells.spice"
    cells.write_text(f".include {where.netlist.resolve()}\n.include {TOP}\n")
    body = dut() + "\n" + fixture(idc=idc, iac=1)
    code, table = trim.search(where.header, cells, where.directory / "trim", body)
    for entry, f0 in table:
        print(f"trim code {entry:2d}: f0 {f0 / 1e3:8.2f} kHz", flush=True)
    return code


def seed(where, code, name="seed"):
    """Node voltages of the 5 uA point at the code, as .nodeset lines for a run at any photocurrent.

    At 0 uA Newton used to fail from ngspice's zero start, and the transient-op fallback stops
    before vref and the loop capacitor settle (f0 then read 1.5 MHz at tt). A run seeded with the
    5 uA point still solves its own point.
    """
    body = dut() + "\n" + fixture(idc="5u", iac=None, code=code)

    def build(start, control):
        return deck(where, f"operating point at 5uA, code {code}", body + start, control)

    return ngspice.converged_point(build, where.directory, name)


def ac(where, code, idc, start, name):
    """v(bp) over 300 kHz to 3 MHz for 1 A of AC photocurrent, at the code and DC photocurrent."""
    body = dut() + "\n" + fixture(idc=idc, iac=1, code=code) + start
    control = f"ac dec 400 300k 3meg\nwrdata {name}_{idc}.txt v(bp)\n"
    ngspice.run(deck(where, f"{name} at {label(idc)}", body, control), where.directory, name=f"{name}_{idc}")
    data = ngspice.read_wrdata(where.directory / f"{name}_{idc}.txt", ["v(bp)"])
    return data["scale"], data["v(bp)"]


def label(idc):
    return f"{idc}A"


def emit(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}", flush=True)


def main(bench):
    """Run a bench and exit non-zero on any failure, so signoff never sees a silent pass."""
    try:
        bench(corner())
    except Exception:
        traceback.print_exc()
        sys.exit(1)
    sys.exit(0)


__all__ = ["PHOTOCURRENTS", "Corner", "ac", "control_block", "corner", "deck", "dut", "emit", "fixture", "label", "main", "ngspice",
           "search", "seed"]
