"""What every command bench shares: the corner from signoff, the deck around the DUT, the trim code."""

import os
import re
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
_NODE = re.compile(r"^([a-z0-9_.]+)\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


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


def search(where, idc="5u"):
    """Trim code at 27 C and 3.3 V with the corner's models, as the part is trimmed in production."""
    cells = where.directory / "trim_cells.spice"
    cells.write_text(f".include {where.netlist.resolve()}\n.include {TOP}\n")
    body = dut() + "\n" + fixture(idc=idc, iac=1)
    code, table = trim.search(where.header, cells, where.directory / "trim", body)
    for entry, f0 in table:
        print(f"trim code {entry:2d}: f0 {f0 / 1e3:8.2f} kHz", flush=True)
    return code


def nodesets(log_text):
    """.nodeset lines for every circuit node of a 'print all' after op (device-internal nodes left out)."""
    lines = [f".nodeset v({name})={value}" for name, value in _NODE.findall(log_text)
             if not name.lower().startswith("n.")]
    if not lines:
        raise ValueError("no node voltages in the operating-point log")
    return "\n".join(lines) + "\n"


def seed(where, code, name="seed"):
    """Node voltages of the 5 uA point at the code, as .nodeset lines for a run at any photocurrent.

    Below about 3 uA Newton, gmin and source stepping all fail from ngspice's zero start, and its
    transient-op fallback stops before vref and the loop capacitor settle (f0 then reads 1.5 MHz at
    tt). The 5 uA point converges directly, and a run seeded with it still solves its own point.
    """
    body = dut() + "\n" + fixture(idc="5u", iac=None, code=code)
    log = ngspice.run(deck(where, f"operating point at 5uA, code {code}", body, "op\nprint all\n"),
                      where.directory, name=name)
    return nodesets(log)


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


__all__ = ["PHOTOCURRENTS", "Corner", "corner", "deck", "dut", "emit", "fixture", "label", "main", "ngspice",
           "nodesets", "search", "seed"]
