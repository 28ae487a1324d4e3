"""Figures and records of the long transistor sweeps, read back from their signoff sim runs."""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import ngspice, trim
from .benches.fixed_code import CODE as FIXED_CODE
from .measure import MeasureError
from .trim import CODES

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "bandpass.limits.toml"
RECORDS = ROOT / "doc" / "records"
CSV_FOLDER = ROOT / "build" / "work_sweeps"

CORNERS = ("tt", "slow", "fast")
# the same sweep takes the slow dice to 85 C for the project's rows at that end
MISMATCH_RUNS = (("tt", None), ("slow", None), ("slow", 85))
TEMPERATURES = (-40, -10, 27, 55, 85)
SUPPLIES = (3.0, 3.3, 3.6)
PHOTOCURRENTS = ("0A", "5uA")
NOISE_FILES = {"0A": "spectrum_0", "5uA": "spectrum_5u"}
NOISE_POINTS = (10e3, 100e3, 1e6, 10e6)
NOISE_VECTOR = "inoise_spectrum"
SEARCH_AGREEMENT = 0.005
FIXED_CODE_CORNER = "tt"
FIXED_CODE_LABEL = "5uA"
FIXED_CODE_SIGMA_PERCENT = 2.5


class ParseError(ValueError):
    pass


# measurements

def _finite(name, values, minimum):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: non-numeric values ({error})") from error
    if array.ndim != 1 or array.size < minimum:
        raise MeasureError(f"{name}: need a 1-D list of at least {minimum} values, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: NaN or infinite values")
    return array


def largest_step(codes, values):
    """Largest step between adjacent codes in percent of the lower code's value, signed.

    Returns (percent, lower code, upper code). Codes missing from the list break the chain, so
    only pairs N, N + 1 that are both present count. The first of equal steps wins.
    """
    codes = list(codes)
    values = _finite("values", values, 2)
    if len(codes) != values.size:
        raise MeasureError(f"{len(codes)} codes but {values.size} values")
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, int):
            raise MeasureError(f"code {code!r} is not an integer")
    if len(set(codes)) != len(codes):
        raise MeasureError("duplicate codes")
    if np.any(values <= 0):
        raise MeasureError("values must be positive for a step in percent")

    by_code = dict(zip(codes, values))
    best = None
    for code in sorted(by_code):
        if code + 1 not in by_code:
            continue
        percent = 100.0 * (by_code[code + 1] - by_code[code]) / by_code[code]
        if best is None or abs(percent) > abs(best[0]):
            best = (float(percent), code, code + 1)
    if best is None:
        raise MeasureError("no two adjacent codes")
    return best


def _spectrum(freq, density):
    freq = _finite("freq", freq, 3)
    density = _finite("density", density, 3)
    if freq.size != density.size:
        raise MeasureError(f"freq has {freq.size} points but density has {density.size}")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("freq: must be positive and strictly increasing")
    if np.any(density <= 0):
        raise MeasureError("density: must be positive")
    return freq, density


def density_at(freq, density, frequency):
    """Spectral density at a frequency inside the sweep, interpolated in log f and log density."""
    freq, density = _spectrum(freq, density)
    slack = 1e-6 * frequency
    if not freq[0] - slack <= frequency <= freq[-1] + slack:
        raise MeasureError(f"{frequency:.6g} Hz lies outside the sweep {freq[0]:.6g} to {freq[-1]:.6g} Hz")
    frequency = min(max(frequency, freq[0]), freq[-1])
    return float(10.0 ** np.interp(math.log10(frequency), np.log10(freq), np.log10(density)))


# ngspice names a device's flicker parts _flicker (PSP), _1overf (resistors) or "body 1/f noise" (rppd)
_FLICKER = re.compile(r"(_flicker|_1overf|1/f noise)$")
_PART = re.compile(r"_(flicker|thermal|ibd|ibs|idid|ididedge|igd|igig|igs|rbulk|rdrain|rgate|rjund|rjuns|rsource|"
                   r"rwell|1overf|[a-z0-9 /]+ noise)$")
TOTAL_OUTPUT = "onoise_spectrum"
PARTS_TOLERANCE = 0.01


def read_raw(path):
    """Names and values (points by vectors) of an ASCII rawfile with real vectors."""
    path = Path(path)
    if not path.is_file():
        raise ParseError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if "Values:\n" not in text or "Variables:\n" not in text:
        raise ParseError(f"{path}: not an ASCII rawfile")
    head, values = text.split("Values:\n", 1)
    fields = dict(line.split(":", 1) for line in head.splitlines() if ":" in line and not line.startswith("\t"))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise ParseError(f"{path}: no vector or point count") from error
    if "real" not in fields.get("Flags", ""):
        raise ParseError(f"{path}: only real vectors are read")
    names = [line.split("\t")[2] for line in head.split("Variables:\n", 1)[1].splitlines() if line.strip()]
    if len(names) != count:
        raise ParseError(f"{path}: {len(names)} names for {count} vectors")
    tokens = values.split()
    if len(tokens) != points * (count + 1):
        raise ParseError(f"{path}: {len(tokens)} values, expected {points * (count + 1)}")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise ParseError(f"{path}: {error}") from error
    if not np.all(table[:, 0] == np.arange(points)):
        raise ParseError(f"{path}: point indices out of order")
    data = table[:, 1:]
    if not np.all(np.isfinite(data)):
        raise ParseError(f"{path}: NaN or infinite values")
    return names, data


def flicker_share(names, data):
    """Flicker part of the output noise power at each point, from every device's noise parts.

    The parts are densities in V/rtHz, so their squares add up to the total output noise power.
    A sum more than 1 % away from it means that a part was missed, which is an error.
    """
    names = list(names)
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{len(names)} names for data of shape {data.shape}")
    if TOTAL_OUTPUT not in names:
        raise MeasureError(f"no {TOTAL_OUTPUT}")
    total = data[:, names.index(TOTAL_OUTPUT)] ** 2

    # a device's own total is left out where its parts are listed; a plain resistor has only a total
    sources = [index for index, name in enumerate(names) if name.startswith("onoise_") and name != TOTAL_OUTPUT]
    split = {_PART.sub("", names[index]) for index in sources if _PART.search(names[index])}
    parts = [index for index in sources if _PART.search(names[index]) or names[index] not in split]
    flicker = [index for index in parts if _FLICKER.search(names[index])]
    if not flicker:
        raise MeasureError("no flicker parts in the noise vectors")
    if np.any(total <= 0):
        raise MeasureError("zero total output noise")
    summed = (data[:, parts] ** 2).sum(axis=1)
    error = np.max(np.abs(summed / total - 1.0))
    if error > PARTS_TOLERANCE:
        raise MeasureError(f"the noise parts add up to within {100 * error:.1f} % of the total only")
    return (data[:, flicker] ** 2).sum(axis=1) / total


def flicker_corner(freq, share):
    """Highest frequency at which the flicker share of the noise power falls through one half."""
    freq = _finite("freq", freq, 2)
    share = _finite("share", share, 2)
    if freq.size != share.size:
        raise MeasureError(f"freq has {freq.size} points but share has {share.size}")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("freq: must be positive and strictly increasing")
    if np.any((share < 0) | (share > 1)):
        raise MeasureError("share: must lie between 0 and 1")
    if share[-1] >= 0.5:
        raise MeasureError(f"flicker noise still dominates at {freq[-1]:.6g} Hz, the end of the sweep")
    falls = np.nonzero((share[:-1] >= 0.5) & (share[1:] < 0.5))[0]
    if falls.size == 0:
        raise MeasureError(f"flicker noise is below half at every point from {freq[0]:.6g} Hz")
    k = int(falls[-1])
    x = np.log10(freq[k:k + 2])
    return float(10.0 ** (x[0] + (0.5 - share[k]) * (x[1] - x[0]) / (share[k + 1] - share[k])))


@dataclass
class Statistics:
    count: int
    minimum: float
    maximum: float
    mean: float
    sigma: float


def statistics(values):
    """Count, min, max, mean and sample standard deviation (n - 1)."""
    values = _finite("values", values, 2)
    return Statistics(int(values.size), float(values.min()), float(values.max()), float(values.mean()),
                      float(values.std(ddof=1)))


def spread_percent(values):
    """Sample standard deviation in percent of the mean."""
    stats = statistics(values)
    if stats.mean <= 0:
        raise MeasureError(f"mean {stats.mean:.6g} is not positive, so a spread in percent means nothing")
    return 100.0 * stats.sigma / stats.mean


def extremes(labels, values):
    """(label, value) of the lowest and of the highest value; the first of equal values wins."""
    labels = list(labels)
    values = _finite("values", values, 1)
    if len(labels) != values.size:
        raise MeasureError(f"{len(labels)} labels but {values.size} values")
    low, high = int(np.argmin(values)), int(np.argmax(values))
    return (labels[low], float(values[low])), (labels[high], float(values[high]))


def outside(values, low, high):
    """Indices of values below low or above high."""
    values = _finite("values", values, 1)
    if not low < high:
        raise MeasureError(f"window {low!r} to {high!r} is empty")
    return [int(index) for index in np.nonzero((values < low) | (values > high))[0]]


# command.log of the benches

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_TRIM = re.compile(rf"^trim code\s+(\d+): f0\s+({_NUMBER}) kHz$")
_CODE = re.compile(r"^code = (\d+)$")
_FIGURE = re.compile(rf"^(f0_khz|q|gain_dbohm) = ({_NUMBER})$")
_CODE_RESULT = re.compile(rf"^code (\d+): f0 ({_NUMBER}) kHz, Q ({_NUMBER}), gain ({_NUMBER}) dBohm$")
_CODE_FAILED = re.compile(r"^code (\d+) failed: (.+)$")
_RESPONSE = re.compile(
    rf"^response at (\S+), code (\d+): f0 ({_NUMBER}) kHz, Q ({_NUMBER}), gain ({_NUMBER}) dBohm$")
_NOISE = re.compile(rf"^noise at (\S+), ({_NUMBER}) Hz: ({_NUMBER}) pA/rtHz, flicker share ({_NUMBER})$")


def _error_text(lines):
    """The last line of a traceback, which holds the exception."""
    lines = [line.strip() for line in lines if line.strip()]
    return lines[-1] if lines else "traceback with no message"


def _split(text):
    """Lines before a traceback, and the error it ends with (None when there is none)."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.startswith("Traceback (most recent call last)"):
            return lines[:index], _error_text(lines[index:])
    return lines, None


def _chosen_code(found, where):
    if len(found) != 1:
        raise ParseError(f"{where}: {len(found)} 'code = N' lines, expected one")
    return found[0]


@dataclass
class Run:
    where: str
    code: int | None = None
    error: str | None = None
    figures: dict = field(default_factory=dict)
    failed_items: dict = field(default_factory=dict)
    search: dict = field(default_factory=dict)


def parse_codes_log(text, where="codes"):
    """A codes bench log: chosen code, {code: (f0 kHz, Q, gain dBohm)} and {code: error}."""
    lines, error = _split(text)
    run = Run(where, error=error)
    chosen = []
    for line in lines:
        line = line.strip()
        if not line or _TRIM.match(line):
            continue
        if match := _CODE.match(line):
            chosen.append(int(match.group(1)))
        elif match := _CODE_RESULT.match(line):
            code = int(match.group(1))
            if code in run.figures or code in run.failed_items:
                raise ParseError(f"{where}: code {code} appears twice")
            run.figures[code] = tuple(float(value) for value in match.group(2, 3, 4))
        elif match := _CODE_FAILED.match(line):
            code = int(match.group(1))
            if code in run.figures or code in run.failed_items:
                raise ParseError(f"{where}: code {code} appears twice")
            run.failed_items[code] = match.group(2)
        else:
            raise ParseError(f"{where}: unexpected line {line!r}")
    if chosen:
        run.code = _chosen_code(chosen, where)
    if error is None:
        if run.code is None:
            raise ParseError(f"{where}: no 'code = N' line")
        missing = [code for code in CODES if code not in run.figures and code not in run.failed_items]
        if missing:
            raise ParseError(f"{where}: no result for codes {missing}")
    unknown = [code for code in list(run.figures) + list(run.failed_items) if code not in CODES]
    if unknown:
        raise ParseError(f"{where}: codes {unknown} out of range")
    return run


def parse_response_log(text, where="response", photocurrents=PHOTOCURRENTS, searched=True):
    """A response bench log: chosen code and {photocurrent: (f0 kHz, Q, gain dBohm)}.

    A log of a run without the trim search (searched false) must not list one.
    """
    lines, error = _split(text)
    run = Run(where, error=error)
    chosen = []
    for line in lines:
        line = line.strip()
        if not line or _FIGURE.match(line):
            continue
        if searched and (match := _TRIM.match(line)):
            code = int(match.group(1))
            if code in run.search:
                raise ParseError(f"{where}: trim code {code} appears twice")
            run.search[code] = float(match.group(2))
        elif match := _CODE.match(line):
            chosen.append(int(match.group(1)))
        elif match := _RESPONSE.match(line):
            label = match.group(1)
            if label not in photocurrents or label in run.figures:
                raise ParseError(f"{where}: unexpected or repeated photocurrent {label}")
            run.figures[label] = tuple(float(value) for value in match.group(3, 4, 5))
            if chosen and int(match.group(2)) != chosen[-1]:
                raise ParseError(f"{where}: response at code {match.group(2)}, trimmed to {chosen[-1]}")
        else:
            raise ParseError(f"{where}: unexpected line {line!r}")
    if chosen:
        run.code = _chosen_code(chosen, where)
    if error is None:
        if run.code is None:
            raise ParseError(f"{where}: no 'code = N' line")
        missing = [label for label in photocurrents if label not in run.figures]
        if missing:
            raise ParseError(f"{where}: no response at {', '.join(missing)}")
        if searched and run.code not in run.search:
            raise ParseError(f"{where}: the trim search lists no f0 for its code {run.code}")
    return run


def parse_fixed_code_log(text, where="fixed_code"):
    """A fixed_code bench log: the response at 5 uA, at the fixed code and with no trim search."""
    run = parse_response_log(text, where, photocurrents=(FIXED_CODE_LABEL,), searched=False)
    if run.code is not None and run.code != FIXED_CODE:
        raise ParseError(f"{where}: run at code {run.code}, not at the fixed code {FIXED_CODE}")
    return run


def parse_spectrum_log(text, where="spectrum"):
    """A spectrum bench log: chosen code; the spectra themselves are read from the data files."""
    lines, error = _split(text)
    run = Run(where, error=error)
    chosen = []
    counts = dict.fromkeys(PHOTOCURRENTS, 0)
    for line in lines:
        line = line.strip()
        if not line or _TRIM.match(line):
            continue
        if match := _CODE.match(line):
            chosen.append(int(match.group(1)))
        elif match := _NOISE.match(line):
            if match.group(1) not in counts:
                raise ParseError(f"{where}: unexpected photocurrent {match.group(1)}")
            counts[match.group(1)] += 1
        else:
            raise ParseError(f"{where}: unexpected line {line!r}")
    if chosen:
        run.code = _chosen_code(chosen, where)
    if error is None:
        if run.code is None:
            raise ParseError(f"{where}: no 'code = N' line")
        empty = [label for label, count in counts.items() if count == 0]
        if empty:
            raise ParseError(f"{where}: no spectrum at {', '.join(empty)}")
    return run


def read_spectrum(path):
    data = ngspice.read_wrdata(path, [NOISE_VECTOR])
    return data["scale"], data[NOISE_VECTOR]


# run folders

def _read_run(folder, parser, where):
    log = folder / "command.log"
    if not log.is_file():
        return Run(where, error=f"no {log}")
    try:
        return parser(log.read_text(errors="replace"), where)
    except ParseError as error:
        return Run(where, error=f"unreadable log: {error}")


def _limits():
    limits = tomllib.loads(LIMITS.read_text())
    return ({row["name"]: row for row in limits["spec"]},
            {corner["name"]: corner for corner in limits["corner"]})


def _condition(corner):
    text = f"{corner['process']}, {corner['vdd']} V, {corner['temp']} C"
    if "res" in corner:
        text = f"{corner['process']} with {corner['res']} passives, {corner['vdd']} V, {corner['temp']} C"
    return text


def _within(value, row):
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def _mark(value, row, digits):
    text = f"{value:.{digits}f}"
    return text if _within(value, row) else f"{text} (out)"


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def _failures(failures):
    if not failures:
        return "No run failed."
    return "\n".join(f"- {where}: {error}" for where, error in failures)


def _write_csv(name, header, rows):
    CSV_FOLDER.mkdir(parents=True, exist_ok=True)
    path = CSV_FOLDER / f"{name}.csv"
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
    return path


# records

def codes_record(run_folder):
    rows, corners = _limits()
    runs = {corner: _read_run(run_folder / "spec" / "codes" / corner, parse_codes_log, corner) for corner in CORNERS}
    failures = []
    table = []
    summary = []
    data = []
    for corner, run in runs.items():
        if run.error:
            failures.append((corner, run.error))
        for code, error in sorted(run.failed_items.items()):
            failures.append((f"{corner}, code {code}", error))
        for code, (f0, q, gain) in sorted(run.figures.items()):
            data.append([corner, code, f0, q, gain, int(code == run.code)])
        if len(run.figures) >= 2:
            try:
                percent, low, high = largest_step(list(run.figures), [f0 for f0, _, _ in run.figures.values()])
                step = f"{percent:+.2f} % ({low} to {high})"
            except MeasureError as error:
                failures.append((f"{corner}, largest step", str(error)))
                step = "not measured"
        else:
            step = "not measured"
        trimmed = run.figures.get(run.code)
        summary.append([corner, _condition(corners[corner]), "" if run.code is None else run.code,
                        f"{trimmed[0]:.1f}" if trimmed else "", step])

    for code in CODES:
        line = [str(code)]
        for corner in CORNERS:
            run = runs[corner]
            if code in run.figures:
                f0, q, gain = run.figures[code]
                marker = " (trim)" if code == run.code else ""
                line += [f"{f0:.1f}{marker}", f"{q:.3f}", f"{gain:.2f}"]
            elif code in run.failed_items:
                line += ["failed", "", ""]
            else:
                line += ["", "", ""]
        table.append(line)

    header = []
    for corner in CORNERS:
        header += [f"{corner} f0 (kHz)", f"{corner} Q", f"{corner} gain (dBohm)"]
    text = [
        "# Centre frequency, Q and gain against trim code",
        "",
        "Every code from 0 to 15 is run at each corner's own supply and temperature with 5 uA of DC "
        "photocurrent, on the extracted OTAs and capacitor array with bias_trim as schematic. The code "
        "that the trim picks at 27 C and 3.3 V for that corner is marked (trim). The step is the "
        f"largest change of f0 between adjacent codes, in percent of the lower code's f0. The f0 row "
        f"asks for {rows['f0']['min']} to {rows['f0']['max']} kHz after trim.",
        "",
        _table(["Corner", "Condition", "Trim code", "f0 at trim code (kHz)", "Largest f0 step"], summary),
        "",
        _table(["Code"] + header, table),
    ]
    _write_csv("codes", ["corner", "code", "f0_khz", "q", "gain_dbohm", "trim"], data)
    return "\n".join(text), failures


# swept conditions: signoff's key, values, unit and the title of the record
SWEPT = {"temperature": ("temp", TEMPERATURES, "C", "Temperature (C)", 27),
         "supply": ("vdd", SUPPLIES, "V", "Supply (V)", 3.3)}


def _condition_folder(run_folder, corner, key, value, unit):
    """signoff names the folder after the value as it reads it (tt_temp_-40.0, tt_vdd_3.0)."""
    base = run_folder / "spec" / "response"
    found = []
    for folder in base.glob(f"{corner}_{key}_*"):
        try:
            read = float(folder.name[len(f"{corner}_{key}_"):])
        except ValueError:
            continue
        if read == value:
            found.append(folder)
    if len(found) > 1:
        raise ParseError(f"{len(found)} run folders for {corner} at {value:g} {unit}")
    return found[0] if found else base / f"{corner}_{key}_{value}"


def condition_record(run_folder, sweep):
    """f0, Q and gain of each corner at its trimmed code against the swept temperature or supply."""
    key, values, unit, column, reference = SWEPT[sweep]
    rows, corners = _limits()
    failures = []
    table = []
    drift = []
    data = []
    for corner in CORNERS:
        at_reference = None
        for value in values:
            where = f"{corner}, {value:g} {unit}"
            try:
                run = _read_run(_condition_folder(run_folder, corner, key, value, unit), parse_response_log, where)
            except ParseError as error:
                run = Run(where, error=str(error))
            if run.error:
                failures.append((where, run.error))
            line = [corner, f"{value:g}", "" if run.code is None else run.code]
            for label in PHOTOCURRENTS:
                if label not in run.figures:
                    line += ["", "", ""]
                    continue
                f0, q, gain = run.figures[label]
                line += [_mark(f0, rows["f0"], 1), _mark(q, rows["q"], 3), _mark(gain, rows["gain"], 2)]
                data.append([corner, value, label, run.code, f0, q, gain])
                if value == reference and label == "5uA":
                    at_reference = f0
            table.append(line)
        lit = [row for row in data if row[0] == corner and row[2] == "5uA"]
        if at_reference and lit:
            worst = max(lit, key=lambda row: abs(row[4] - at_reference))
            f0s = [row[4] for row in lit]
            drift.append([corner, lit[0][3], f"{min(f0s):.1f} to {max(f0s):.1f}",
                          f"{100 * (worst[4] - at_reference) / at_reference:+.2f} % at {worst[1]:g} {unit}"])
        else:
            drift.append([corner, "", "not measured", "not measured"])

    header = ["Corner", column, "Code"]
    for label in PHOTOCURRENTS:
        header += [f"f0 at {label} (kHz)", f"Q at {label}", f"gain at {label} (dBohm)"]
    other = "temperature" if key == "vdd" else "supply"
    text = [
        f"# Centre frequency, Q and gain against {'temperature' if key == 'temp' else 'supply'}",
        "",
        "Each corner is trimmed at 27 C and 3.3 V as in production, and the response is then run at "
        f"that code at the corner's own {other} and at each {'temperature' if key == 'temp' else 'supply'}. "
        "Process and passives are the corner's: "
        + "; ".join(f"{name} is {_condition(corners[name])}" for name in CORNERS) + ". "
        "A value outside its row's limits is marked (out). The limits are "
        f"{rows['f0']['min']} to {rows['f0']['max']} kHz for f0, {rows['q']['min']} to {rows['q']['max']} "
        f"for Q and {rows['gain']['min']} to {rows['gain']['max']} dBohm for the gain.",
        "",
        _table(["Corner", "Code", "f0 at 5 uA (kHz)", f"Largest change from {reference:g} {unit}"], drift),
        "",
        _table(header, table),
    ]
    _write_csv(sweep, ["corner", key, "photocurrent", "code", "f0_khz", "q", "gain_dbohm"], data)
    return "\n".join(text), failures


def noise_record(run_folder):
    rows, corners = _limits()
    failures = []
    table = []
    data = []
    for corner in CORNERS:
        folder = run_folder / "spec" / "spectrum" / corner
        run = _read_run(folder, parse_spectrum_log, corner)
        if run.error:
            failures.append((corner, run.error))
        code = "" if run.code is None else run.code
        for label in PHOTOCURRENTS:
            where = f"{corner}, {label}"
            try:
                freq, density = read_spectrum(folder / f"{NOISE_FILES[label]}.txt")
                points = [density_at(freq, density, point) * 1e12 for point in NOISE_POINTS]
            except (ValueError, OSError) as error:
                failures.append((where, str(error)))
                table.append([corner, label, code] + ["failed"] * (len(NOISE_POINTS) + 1))
                continue
            try:
                names, vectors = read_raw(folder / f"{NOISE_FILES[label]}.raw")
                share = flicker_share(names, vectors)
                if not np.allclose(vectors[:, names.index("frequency")], freq, rtol=1e-6):
                    raise MeasureError("the rawfile and the spectrum file have different frequencies")
                flicker = f"{flicker_corner(freq, share) / 1e3:.1f}"
            except (ValueError, OSError) as error:
                failures.append((f"{where}, flicker corner", str(error)))
                share = np.full(freq.size, np.nan)
                flicker = "not measured"
            data += [[corner, label, run.code, f, value * 1e12, part] for f, value, part in zip(freq, density, share)]
            table.append([corner, label, code] + [f"{value:.2f}" for value in points] + [flicker])

    text = [
        "# Input-referred noise spectrum",
        "",
        "The noise at bp is referred to the photodiode current source by ngspice's .noise, 10 points "
        "a decade from 10 kHz to 10 MHz, at each corner trimmed at 27 C and 3.3 V, at 0 and 5 uA of DC "
        "photocurrent. Densities are in pA/rtHz, interpolated in log f and log density between points. "
        f"The noise row asks for at most {rows['noise']['max']} pA/rtHz at 1 MHz. Process and passives "
        "are the corner's: " + "; ".join(f"{name} is {_condition(corners[name])}" for name in CORNERS) + ".",
        "",
        "The flicker corner is the highest frequency at which the flicker parts of all devices (PSP "
        "flicker, the 1/f noise of the rppd resistors) fall below half of the output noise power. "
        "It is taken from every device's noise parts in ngspice's noise1 plot, which must add up to "
        "the total within 1 %.",
        "",
        _table(["Corner", "DC", "Code", "10 kHz", "100 kHz", "1 MHz", "10 MHz", "Flicker corner (kHz)"], table),
    ]
    _write_csv("noise", ["corner", "photocurrent", "code", "frequency_hz", "density_pa_rthz", "flicker_share"], data)
    return "\n".join(text), failures


def mismatch_record(run_folder, samples):
    rows, corners = _limits()
    failures = []
    sections = []
    summary = []
    data = []
    low, high = rows["f0"]["min"], rows["f0"]["max"]
    for corner, temp in MISMATCH_RUNS:
        condition = dict(corners[corner]) if temp is None else dict(corners[corner], temp=temp)
        label_of_run = corner if temp is None else f"{corner} at {temp} C"
        prefix = corner if temp is None else f"{corner}_temp_{temp}"
        runs = []
        for sample in range(1, samples + 1):
            where = f"{label_of_run} sample {sample}"
            run = _read_run(run_folder / "spec" / "response" / f"{prefix}_sample_{sample}", parse_response_log, where)
            if run.error:
                failures.append((where, run.error))
            runs.append((sample, run))

        good = [(sample, run) for sample, run in runs if not run.error]
        for sample, run in good:
            for label in PHOTOCURRENTS:
                data.append([label_of_run, sample, label, run.code, *run.figures[label]])
        for index, name, digits in ((0, "f0 (kHz)", 1), (1, "Q", 3), (2, "gain (dBohm)", 2)):
            for label in PHOTOCURRENTS:
                values = [run.figures[label][index] for _, run in good]
                try:
                    stats = statistics(values)
                except MeasureError as error:
                    failures.append((f"{label_of_run}, {name} at {label}", str(error)))
                    continue
                summary.append([label_of_run, f"{name} at {label}", stats.count, f"{stats.minimum:.{digits}f}",
                                f"{stats.maximum:.{digits}f}", f"{stats.mean:.{digits}f}", f"{stats.sigma:.{digits + 1}f}"])

        # At a corner run at the search's own conditions the search and the response see the same part.
        same = condition["temp"] == trim.SEARCH_TEMP and condition["vdd"] == trim.SEARCH_VDD
        for sample, run in good:
            searched = run.search[run.code]
            lit = run.figures["5uA"][0]
            if same and abs(lit - searched) > SEARCH_AGREEMENT * searched:
                failures.append((f"{label_of_run} sample {sample}", f"the trim search read {searched:.1f} kHz at code "
                                 f"{run.code} and the response {lit:.1f} kHz at 5 uA"))

        out = []
        for sample, run in good:
            f0s = [run.figures[label][0] for label in PHOTOCURRENTS]
            if outside(f0s, low, high):
                out.append(f"{sample} (code {run.code}, " + ", ".join(
                    f"{f0:.1f} kHz at {label}" for f0, label in zip(f0s, PHOTOCURRENTS)) + ")")
        codes = {}
        for _, run in good:
            codes[run.code] = codes.get(run.code, 0) + 1

        table = []
        for sample, run in runs:
            if run.error:
                table.append([sample, "failed", "", "", "", "", ""])
                continue
            f0_dark, f0_lit = run.figures["0A"][0], run.figures["5uA"][0]
            _, q, gain = run.figures["5uA"]
            table.append([sample, run.code, f"{run.search[run.code]:.1f}", f"{f0_dark:.1f}", f"{f0_lit:.1f}",
                          f"{q:.3f}", f"{gain:.2f}"])

        sections += [
            f"## {label_of_run}, {_condition(condition)}",
            "",
            f"Trim codes: " + ", ".join(f"{code} ({count})" for code, count in sorted(codes.items())) + ".",
            "",
            (f"Samples outside {low} to {high} kHz: " + "; ".join(out) + ".") if out
            else f"Every sample that ran lies inside {low} to {high} kHz.",
            "",
            _table(["Sample", "Code", "f0 in the search (kHz)", "f0 at 0A (kHz)", "f0 at 5uA (kHz)", "Q at 5uA",
                    "gain at 5uA (dBohm)"], table),
            "",
        ]

    text = [
        "# Centre frequency after trim over mismatch",
        "",
        f"Each of {samples} mismatch samples at tt and at slow is trimmed for itself at 27 C and 3.3 V "
        "and then run at the corner, and the slow ones at 85 C as well, on the extracted OTAs and "
        "capacitor array with bias_trim as "
        "schematic (the response bench). Sigma is the sample standard deviation. A sample counts as "
        "outside the window when its f0 at either photocurrent is. The search column is the f0 that "
        "the trim search read at the chosen code, at 27 C and 3.3 V. At tt, whose own conditions those "
        f"are, a response more than {100 * SEARCH_AGREEMENT:g} % away from it is listed as a failure, because "
        "the two runs must then have seen different parts.",
        "",
        _table(["Corner", "Figure", "Samples", "Min", "Max", "Mean", "Sigma"], summary),
        "",
        *sections,
    ]
    _write_csv("mismatch", ["corner", "sample", "photocurrent", "code", "f0_khz", "q", "gain_dbohm"], data)
    return "\n".join(text), failures


def fixed_code_record(run_folder, samples):
    rows, corners = _limits()
    corner = FIXED_CODE_CORNER
    failures = []
    runs = []
    for sample in range(1, samples + 1):
        where = f"{corner} sample {sample}"
        run = _read_run(run_folder / "spec" / "fixed_code" / f"{corner}_sample_{sample}", parse_fixed_code_log, where)
        if run.error:
            failures.append((where, run.error))
        runs.append((sample, run))
    good = [(sample, run.figures[FIXED_CODE_LABEL]) for sample, run in runs if not run.error]

    summary = []
    for index, name, digits in ((0, "f0 (kHz)", 1), (1, "Q", 3), (2, "gain (dBohm)", 2)):
        try:
            stats = statistics([figures[index] for _, figures in good])
        except MeasureError as error:
            failures.append((f"{corner}, {name}", str(error)))
            continue
        summary.append([name, stats.count, f"{stats.minimum:.{digits}f}", f"{stats.maximum:.{digits}f}",
                        f"{stats.mean:.{digits}f}", f"{stats.sigma:.{digits + 1}f}"])

    target = f"The project's target for the fixed-code spread is at most {FIXED_CODE_SIGMA_PERCENT:g} % one sigma"
    f0s = [figures[0] for _, figures in good]
    try:
        stats = statistics(f0s)
        percent = spread_percent(f0s)
        (low_sample, low), (high_sample, high) = extremes([sample for sample, _ in good], f0s)
        verdict = "met" if percent <= FIXED_CODE_SIGMA_PERCENT else "missed"
        spread = [f"The f0 sigma is {stats.sigma:.2f} kHz, {percent:.2f} % of the mean of {stats.mean:.1f} kHz. "
                  f"{target}: {verdict}.",
                  "",
                  f"Lowest f0 {low:.1f} kHz (sample {low_sample}), highest {high:.1f} kHz (sample {high_sample})."]
    except MeasureError as error:
        failures.append((f"{corner}, f0 sigma", str(error)))
        spread = [f"The f0 sigma was not measured (see Failures). {target}: not judged."]

    table = []
    data = []
    for sample, run in runs:
        if run.error:
            table.append([sample, "failed", "", ""])
            continue
        f0, q, gain = run.figures[FIXED_CODE_LABEL]
        table.append([sample, f"{f0:.1f}", f"{q:.3f}", f"{gain:.2f}"])
        data.append([corner, sample, FIXED_CODE, f0, q, gain])

    ran = len(good)
    text = [
        "# Centre frequency at a fixed trim code over mismatch",
        "",
        f"Each of {samples} mismatch samples at {corner} ({_condition(corners[corner])}) is run at code "
        f"{FIXED_CODE} without the trim search, with 5 uA of DC photocurrent, on the extracted OTAs and "
        "capacitor array with bias_trim as schematic (the fixed_code bench). signoff draws sample N with "
        "seed N, as for the samples of the mismatch record. Sigma is the sample standard deviation "
        f"(n - 1). The f0 row asks for {rows['f0']['min']} to {rows['f0']['max']} kHz after trim; this "
        "spread is what the trim has to take up.",
        "",
        f"{ran} of {samples} samples ran." + (f" The {samples - ran} that failed are listed under Failures "
                                              "and left out of the figures." if ran < samples else ""),
        "",
        *spread,
        "",
        _table(["Figure", "Samples", "Min", "Max", "Mean", "Sigma"], summary),
        "",
        _table(["Sample", "f0 (kHz)", "Q", "gain (dBohm)"], table),
    ]
    _write_csv("fixed_code", ["corner", "sample", "code", "f0_khz", "q", "gain_dbohm"], data)
    return "\n".join(text), failures


RECORD_FILES = {"codes": "f0_codes.md", "temperature": "temperature.md", "supply": "supply.md", "noise": "noise.md",
                "mismatch": "mismatch.md", "fixed_code": "fixed_code.md"}


def _head(args):
    note = "" if args.status == 0 else f" It exited with {args.status}."
    return "\n".join([
        f"Generated by bandpass/sweeps.py from `make sweep-{args.sweep.replace('_', '-')}` on commit {args.commit}, "
        f"{args.date}.{note}",
        "",
        "    " + args.command,
        "",
        "",
    ])


def _log_tail(path, lines=8):
    if not path.is_file():
        return [("signoff sim", f"no log {path}")]
    tail = [line for line in path.read_text(errors="replace").splitlines() if line.strip()][-lines:]
    return [("signoff sim", " | ".join(tail) or "empty log")]


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a sweep's record from its signoff sim run")
    parser.add_argument("sweep", choices=sorted(RECORD_FILES))
    parser.add_argument("--run", type=Path, required=True, help="the --out folder of signoff sim")
    parser.add_argument("--log", type=Path, required=True, help="what signoff sim printed")
    parser.add_argument("--status", type=int, required=True, help="exit status of signoff sim")
    parser.add_argument("--command", required=True)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--date", required=True)
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--netlists-changed", action="store_true",
                        help="the netlists under build/ differed at the end of the run from its start")
    parser.add_argument("--record", type=Path, help="default doc/records/ and the sweep's file")
    args = parser.parse_args(argv)

    if args.sweep == "codes":
        body, failures = codes_record(args.run)
    elif args.sweep in SWEPT:
        body, failures = condition_record(args.run, args.sweep)
    elif args.sweep == "noise":
        body, failures = noise_record(args.run)
    elif args.sweep == "fixed_code":
        body, failures = fixed_code_record(args.run, args.samples)
    else:
        body, failures = mismatch_record(args.run, args.samples)
    if args.status != 0:
        failures += _log_tail(args.log)
    if args.netlists_changed:
        failures.append(("netlists", "a netlist under build/ was rebuilt during the run, so its runs may differ "
                                     "in circuit or in mismatch draw"))

    title, rest = body.split("\n", 1)
    rest = rest.strip() + "\n\n## Failures\n\n" + _failures(failures)
    record = args.record or RECORDS / RECORD_FILES[args.sweep]
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text(f"{title}\n\n{_head(args)}{rest}\n")
    print(f"sweeps: wrote {record}, {len(failures)} failure(s)")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
