"""Trim code search: f0 of every code in one ngspice run, then the nearest to target."""

import math
import re
from pathlib import Path

from . import measure, ngspice
from .fixture import TRIM_BITS, code_bits

SEARCH_TEMP = 27
SEARCH_VDD = 3.3
TARGET_F0 = 1e6
CODES = range(2 ** TRIM_BITS)
START_CODE = 7
RESPONSE = "mag(v(bp))"
DUT = "Xdut vdd vss bp iref trim0 trim1 trim2 trim3 bandpass"

_TEMP_LINE = re.compile(r"^\s*\.temp\b.*$", re.IGNORECASE | re.MULTILINE)
_PARAM_LINE = re.compile(r"^\s*\.param\b.*$", re.IGNORECASE | re.MULTILINE)
_VDD_ASSIGNMENT = re.compile(r"(\bvdd\s*=\s*)(\{[^}]*\}|'[^']*'|\S+)", re.IGNORECASE)
_INCLUDE_LINE = re.compile(
    r"^(\s*\.(?:lib|include|inc)\s+)(\"?)([^\"\s]+)\2(.*)$", re.IGNORECASE | re.MULTILINE)


def pick(codes, f0s, target=TARGET_F0):
    """Code whose f0 is nearest target, the lower code on an exact tie."""
    codes = list(codes)
    f0s = list(f0s)
    if not codes or len(codes) != len(f0s):
        raise ValueError(f"need one f0 per code, got {len(codes)} codes and {len(f0s)} f0s")
    if len(set(codes)) != len(codes):
        raise ValueError("duplicate codes")
    for code, f0 in zip(codes, f0s):
        if isinstance(code, bool) or not isinstance(code, int):
            raise ValueError(f"code {code!r} is not an integer")
        if not isinstance(f0, (int, float)) or not math.isfinite(f0) or f0 <= 0:
            raise ValueError(f"code {code}: bad f0 {f0!r}")
    best = min(zip(codes, f0s), key=lambda item: (abs(item[1] - target), item[0]))
    return best[0]


# corner header at search conditions

def _absolute_includes(text, base):
    def absolute(match):
        path = match.group(3)
        if Path(path).is_absolute() or not (base / path).exists():
            return match.group(0)
        quote = match.group(2)
        return f"{match.group(1)}{quote}{(base / path).resolve()}{quote}{match.group(4)}"
    return _INCLUDE_LINE.sub(absolute, text)


def search_header(header_text, base=Path(".")):
    """The corner header with .temp and vdd forced to the search conditions."""
    text = _absolute_includes(header_text, Path(base))
    text, temps = _TEMP_LINE.subn(f".temp {SEARCH_TEMP}", text)

    count = 0

    def force_vdd(match):
        nonlocal count
        line, replaced = _VDD_ASSIGNMENT.subn(rf"\g<1>{SEARCH_VDD}", match.group(0))
        count += replaced
        return line

    text = _PARAM_LINE.sub(force_vdd, text)
    if not text.endswith("\n"):
        text += "\n"
    if temps == 0:
        text += f".temp {SEARCH_TEMP}\n"
    if count == 0:
        text += f".param vdd={SEARCH_VDD}\n"
    return text


# search deck

def _data_file(code):
    return f"trim_code{code}.txt"


def _deck(header_path, netlist_path, fixture_text, seed, control, start=""):
    for bit in range(TRIM_BITS):
        if not re.search(rf"^\s*vtrim{bit}\s", fixture_text, re.IGNORECASE | re.MULTILINE):
            raise ValueError(f"fixture has no source Vtrim{bit} to drive trim{bit}")
    has_dut = re.search(r"^\s*xdut\s", fixture_text, re.IGNORECASE | re.MULTILINE)

    lines = [
        f"* trim search at {SEARCH_TEMP} C and {SEARCH_VDD} V",
        f".include {Path(header_path).resolve()}",
        f".include {Path(netlist_path).resolve()}",
        "",
    ]
    if not has_dut:
        lines.append(DUT)
    lines.append(fixture_text.rstrip("\n"))
    if start:
        lines.append(start.rstrip("\n"))
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    lines += control
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _pins(code):
    # The pins are changed with alter, never alterparam: the reset that
    # alterparam needs draws a new mismatch sample in ngspice 45.
    return [f"alter vtrim{bit} dc={SEARCH_VDD * level:g}" for bit, level in enumerate(code_bits(code))]


def search_deck(header_path, netlist_path, fixture_text, seed=None, start=""):
    # destroy all makes a failed ac leave no stale vectors behind
    control = []
    for code in CODES:
        control.append(f"* code {code}")
        control += _pins(code)
        control += ["ac dec 200 300k 3meg", f"wrdata {_data_file(code)} {RESPONSE}", "destroy all"]
    return _deck(header_path, netlist_path, fixture_text, seed, control, start)


def point_deck(header_path, netlist_path, fixture_text, code, seed=None, start="", control=("op", "print all")):
    return _deck(header_path, netlist_path, fixture_text, seed, _pins(code) + list(control), start)


def start_point(header, netlist_path, workdir, fixture_text, seed=None):
    """.nodeset lines of the operating point at code 7, where every code of the search starts.

    From ngspice's zero start Newton fails at a few codes of some mismatch samples, and the
    transient-op fallback is refused.
    """
    def build(start, control):
        return point_deck(header, netlist_path, fixture_text, START_CODE, seed, start, control.splitlines())
    return ngspice.converged_point(build, workdir, "trim_point")


def search(header_path, netlist_path, workdir, fixture_text, target=TARGET_F0, seed=None):
    """Exhaustive trim search; returns (code, [(code, f0), ...])."""
    header_path = Path(header_path)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)

    header = workdir / "trim_header.sp"
    header.write_text(search_header(header_path.read_text(), header_path.resolve().parent))
    for code in CODES:
        (workdir / _data_file(code)).unlink(missing_ok=True)

    start = start_point(header, netlist_path, workdir, fixture_text, seed)
    ngspice.run(search_deck(header, netlist_path, fixture_text, seed, start), workdir, name="trim_search")

    table = []
    for code in CODES:
        try:
            data = ngspice.read_wrdata(workdir / _data_file(code), [RESPONSE])
            f0, _ = measure.peak(data["scale"], data[RESPONSE])
        except ValueError as error:
            error.add_note(f"trim code {code}")
            raise
        table.append((code, f0))

    return pick([code for code, _ in table], [f0 for _, f0 in table], target), table
