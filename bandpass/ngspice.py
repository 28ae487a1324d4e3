"""Batch ngspice runs and the files they leave behind."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

PDK = "ihp-sg13g2"
LOG_TAIL_LINES = 40
NAME_WIDTH = 15

# ngspice 45 exits with 0 after most errors inside .control, so the log is
# scanned as well. A failed meas prints "Error: measure ..." and then
# " meas ac name ... failed!", and a print of a missing vector only warns
# with "vector x is not available or has zero length". A singular matrix
# during gmin stepping is not flagged when the stepping completes; an
# operating point that fails outright ends in "source stepping failed" and
# falls back to a transient op, which may leave a loop unsettled.
_FAILURE = re.compile(
    r"Error|ERROR|error:"
    r"|(?i:fatal|timestep too small|source stepping failed|transient op|no such vector"
    r"|measurement failed|not available or has zero length)"
    r"|^\s*\.?meas\b.*\bfailed!",
    re.MULTILINE,
)


class SimulationError(RuntimeError):
    pass


class DataError(ValueError):
    pass


def _tail(text, lines=LOG_TAIL_LINES):
    return "\n".join(text.splitlines()[-lines:])


def check_log(log_text):
    """Raise SimulationError if the log holds an error, a failed meas or a convergence stop."""
    # The title line echoes the deck, which may be named after an error amplifier.
    hits = [line.strip() for line in log_text.splitlines()
            if _FAILURE.search(line) and not line.startswith("Circuit:")]
    if hits:
        raise SimulationError(
            "ngspice reported:\n  " + "\n  ".join(hits) + "\n--- log tail ---\n" + _tail(log_text))


def _spiceinit(pdk_root):
    return Path(pdk_root) / PDK / "libs.tech" / "ngspice" / ".spiceinit"


# A pseudo-transient of 2 ms from zero, long enough for vref and the loop capacitor to settle.
SETTLE = "optran 0 0 0 1u 2m 0"
# The same with the supplies ramped over 10 us, as at power-up, where the step from zero stalls.
RAMPED_SETTLE = "optran 0 0 0 1u 2m 10u"
SETTLES = (SETTLE, RAMPED_SETTLE)
_SETTLE_NOTE = re.compile(r"^\s*Note: Transient op (started|finished successfully)\s*$", re.MULTILINE)


def run(deck_text, workdir, name="deck", timeout_s=None, settling=False):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    deck.write_text(deck_text)
    if log.exists():
        log.unlink()

    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    spiceinit = _spiceinit(pdk_root)
    if not spiceinit.is_file():
        raise SimulationError(f"no .spiceinit at {spiceinit} (check PDK_ROOT)")
    shutil.copyfile(spiceinit, workdir / ".spiceinit")

    environment = dict(os.environ, PDK=PDK, PDK_ROOT=pdk_root)
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name, "-o", log.name],
            cwd=workdir, env=environment, capture_output=True, text=True,
            timeout=timeout_s)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice {deck} stopped after {timeout_s} s") from error

    if not log.is_file():
        raise SimulationError(
            f"ngspice wrote no log for {deck} (exit {result.returncode})\n"
            + _tail(result.stdout + result.stderr))
    log_text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(
            f"ngspice {deck} exited with {result.returncode}\n--- log tail ---\n"
            + _tail(log_text + "\n" + result.stderr))
    if settling:
        if not any(settle in deck_text for settle in SETTLES) or "Transient op finished successfully" not in log_text:
            raise SimulationError(f"ngspice {deck}: no pseudo-transient settled the circuit")
        check_log(_SETTLE_NOTE.sub("", log_text) + "\n" + result.stderr)
    else:
        check_log(log_text + "\n" + result.stderr)
    return log_text


def converged_point(build, workdir, name):
    """.nodeset lines of the operating point of build(start, control), solved by Newton.

    build returns a deck whose .nodeset lines are start and whose control section is control. Where
    Newton fails from ngspice's zero start, it starts again from the state that a 2 ms
    pseudo-transient from zero reaches, and where that stalls, from the state of the same with the
    supplies ramped; that state is only a start, never a result.
    """
    plain = "op\nprint all\n"
    try:
        return nodesets(run(build("", plain), workdir, name=name))
    except SimulationError as newton:
        failures = [newton]
    for settle, (suffix, restart) in zip(SETTLES, (("settle", "settled"), ("ramp", "ramped"))):
        try:
            settled = run(build("", f"{settle}\n{plain}"), workdir, name=f"{name}_{suffix}", settling=True)
        except SimulationError as error:
            failures.append(error)
            continue
        return nodesets(run(build(nodesets(settled), plain), workdir, name=f"{name}_{restart}"))
    raise SimulationError("no operating point: Newton and both pseudo-transient starts failed\n"
                          + "\n".join(str(error).splitlines()[0] for error in failures))


# wrdata files

def _header_columns(header, names):
    # ngspice writes every name as " %-15s", and names may hold spaces
    # ("v(in) - v(out)"). The asked names are matched first, anything else is
    # read as one padded field, or up to the next space once it overflows.
    text = header.rstrip("\r\n")
    lowered = text.lower()
    candidates = sorted({name.lower() for name in names}, key=len, reverse=True)
    columns = []
    position = 0
    while True:
        while position < len(text) and text[position].isspace():
            position += 1
        if position >= len(text):
            return columns
        padded_end = position + NAME_WIDTH

        for candidate in candidates:
            end = position + len(candidate)
            if not lowered.startswith(candidate, position):
                continue
            if end < len(text) and not text[end].isspace():
                continue
            if end < padded_end and text[end:padded_end].strip():
                continue
            columns.append(candidate)
            position = end
            break
        else:
            if padded_end >= len(text) or text[padded_end].isspace():
                columns.append(lowered[position:padded_end].rstrip())
                position = padded_end
            else:
                end = position
                while end < len(text) and not text[end].isspace():
                    end += 1
                columns.append(lowered[position:end])
                position = end


def _group_columns(columns):
    # ngspice writes a complex vector as two columns (real, imag) under the same name.
    groups = []
    index = 1
    while index < len(columns):
        name = columns[index]
        if index + 1 < len(columns) and columns[index + 1] == name:
            groups.append((name, index, True))
            index += 2
        else:
            groups.append((name, index, False))
            index += 1
    return groups


def read_wrdata(path, names):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) as arrays, plus 'scale'."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise DataError(f"{path}: empty file")
    header, rows = lines[0], lines[1:]

    try:
        float(header.split()[0])
    except ValueError:
        pass
    else:
        raise DataError(f"{path}: no header line of vector names (set wr_vecnames)")

    columns = _header_columns(header, names)
    groups = _group_columns(columns)
    found = {name: (index, is_complex) for name, index, is_complex in groups}
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise DataError(f"{path}: header lacks {', '.join(missing)}")

    if not rows:
        raise DataError(f"{path}: no data rows")
    if len(rows[0].split()) != len(columns):
        raise DataError(
            f"{path}: header reads as {len(columns)} columns, data has {len(rows[0].split())}")
    table = np.empty((len(rows), len(columns)))
    for number, line in enumerate(rows, start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise DataError(
                f"{path} line {number}: {len(fields)} fields, header has {len(columns)}")
        try:
            table[number - 2] = [float(field) for field in fields]
        except ValueError as error:
            raise DataError(f"{path} line {number}: {error}") from error
    if not np.all(np.isfinite(table)):
        raise DataError(f"{path}: NaN or infinite values")

    data = {"scale": table[:, 0].copy()}
    for name in names:
        index, is_complex = found[name.lower()]
        if is_complex:
            data[name] = table[:, index] + 1j * table[:, index + 1]
        else:
            data[name] = table[:, index].copy()
    return data


# printed figures

_NODE = re.compile(r"^([a-z0-9_.]+)\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


def nodesets(log_text):
    """.nodeset lines for every circuit node of a 'print all' after op (device-internal nodes left out)."""
    lines = [f".nodeset v({name})={value}" for name, value in _NODE.findall(log_text)
             if not name.lower().startswith("n.")]
    if not lines:
        raise ValueError("no node voltages in the operating-point log")
    return "\n".join(lines) + "\n"



def read_figures(log_text, names):
    """Values of 'name = number' lines (echo, print or meas); the last one wins."""
    figures = {}
    for name in names:
        pattern = re.compile(rf"^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(\S+)", re.IGNORECASE | re.MULTILINE)
        matches = pattern.findall(log_text)
        if not matches:
            raise DataError(f"no '{name} = ...' line in the log")
        try:
            value = float(matches[-1])
        except ValueError as error:
            raise DataError(f"{name}: '{matches[-1]}' is not a number") from error
        if not math.isfinite(value):
            raise DataError(f"{name}: '{matches[-1]}' is not finite")
        figures[name] = value
    return figures
