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
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             control.rstrip("\n"),
             ".endc",
             ".end",
             ""]
    return "\n".join(lines)


def _search_cells(where):
    cells = where.directory / "trim_cells.spice"
    cells.write_text(f".include {where.netlist.resolve()}\n.include {TOP}\n")
    return cells


def search(where, idc="5u"):
    """Trim code at 27 C and 3.3 V with the corner's models, as the part is trimmed in production.

    Returns the code and the .nodeset lines the search started from, a guess for later points.
    """
    body = dut() + "\n" + fixture(idc=idc, iac=1)
    code, table, start = trim.search(where.header, _search_cells(where), where.directory / "trim", body)
    for entry, f0 in table:
        print(f"trim code {entry:2d}: f0 {f0 / 1e3:8.2f} kHz", flush=True)
    return code, start


def guess(where):
    """.nodeset lines of a point at 27 C and 3.3 V that converged plainly, for a bench with no search."""
    folder = where.directory / "guess"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "guess_header.sp"
    header.write_text(trim.search_header(where.header.read_text(), where.header.resolve().parent))
    return trim.start_point(header, _search_cells(where), folder, dut() + "\n" + fixture(idc="5u", iac=1))


def seed(where, code, start=None, name="seed"):
    """Node voltages of the 5 uA point at the code, as .nodeset lines for a run at any photocurrent.

    Below about 3 uA Newton, gmin and source stepping all fail from ngspice's zero start, and its
    transient-op fallback stops before vref and the loop capacitor settle (f0 then reads 1.5 MHz at
    tt). The 5 uA point converges directly at most corners and codes, and a run seeded with it still
    solves its own point. Where even that point fails from zero, it starts from a point found at
    27 C and 3.3 V (the search's, or one found here).
    """
    body = dut() + "\n" + fixture(idc="5u", iac=None, code=code)
    title = f"operating point at 5uA, code {code}"
    try:
        log = ngspice.run(deck(where, title, body, "op\nprint all\n"), where.directory, name=name)
    except ngspice.SimulationError:
        start = guess(where) if start is None else start
        log = ngspice.run(deck(where, title + ", from a guess", body + start, "op\nprint all\n"),
                          where.directory, name=f"{name}_guessed")
    return ngspice.nodesets(log)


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


__all__ = ["PHOTOCURRENTS", "Corner", "ac", "corner", "deck", "guess", "dut", "emit", "fixture", "label", "main", "ngspice",
           "search", "seed"]
