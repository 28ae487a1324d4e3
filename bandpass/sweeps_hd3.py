"""HD3 of the model filter against amplitude and DC photocurrent, with one transistor point per curve."""

import argparse
import datetime
import re
import subprocess
import sys
from pathlib import Path

from . import measure, ngspice
from .benches.common import ROOT, deck, dut, emit, fixture, main, search, seed
from .benches.model import characterise, filter_body, filter_deck, levels

TONE = 1e6
SETTLE = 20e-6
PERIODS = 10
AMPLITUDES_UA = (2, 5, 10, 15, 20)
PHOTOCURRENTS_UA = (0, 1, 2.5, 5)
AMPLITUDE_DC_UA = 5
DC_AMPLITUDE_UA = 10
CORNERS = ("tt", "slow", "fast")
CONFIG = "signoff/bandpass.toml"
BENCH = "model_hd3"


def tag(value):
    return f"{value:g}".replace(".", "p")


def model_hd3(where, cards, code, idc_ua, peak_ua):
    name = f"hd3_model_{tag(peak_ua)}ua_on_{tag(idc_ua)}ua"
    body = filter_body(cards, None, code, tran=f"sin({idc_ua:g}u {peak_ua:g}u {TONE:g})")
    stop = SETTLE + (PERIODS + 0.5) / TONE
    control = f"save v(bp)\ntran 2n {stop:g} 0 2n\nwrdata {name}.txt v(bp)\n"
    ngspice.run(filter_deck(where, name, body, control), where.directory, name=name)
    data = ngspice.read_wrdata(where.directory / f"{name}.txt", ["v(bp)"])
    return measure.hd3_dbc(data["scale"], data["v(bp)"], TONE, SETTLE, PERIODS)


def transistor_hd3(where, code, start, idc_ua, peak_ua):
    name = f"hd3_transistors_{tag(peak_ua)}ua_on_{tag(idc_ua)}ua"
    body = dut() + "\n" + fixture(tran=f"sin({idc_ua:g}u {peak_ua:g}u {TONE:g})", code=code) + start
    stop = SETTLE + (PERIODS + 0.5) / TONE
    control = f"save v(bp)\ntran 2n {stop:g} 0 2n\nwrdata {name}.txt v(bp)\n"
    ngspice.run(deck(where, "hd3 of the transistor filter", body, control), where.directory, name=name)
    data = ngspice.read_wrdata(where.directory / f"{name}.txt", ["v(bp)"])
    return measure.hd3_dbc(data["scale"], data["v(bp)"], TONE, SETTLE, PERIODS)


def sweep(where):
    code = search(where)
    emit("code", code)
    start = seed(where, code)
    level = levels(start)
    cards = characterise(where, code, level)

    for peak in AMPLITUDES_UA:
        emit(f"amplitude_{tag(peak)}ua_hd3_dbc", model_hd3(where, cards, code, AMPLITUDE_DC_UA, peak), 5)
    for idc in PHOTOCURRENTS_UA:
        emit(f"dc_{tag(idc)}ua_hd3_dbc", model_hd3(where, cards, code, idc, DC_AMPLITUDE_UA), 5)
    # one transistor point per curve, away from the other curve's point on the DC curve
    emit("transistor_hd3_dbc", transistor_hd3(where, code, start, AMPLITUDE_DC_UA, DC_AMPLITUDE_UA), 5)
    emit("transistor_dc_0ua_hd3_dbc", transistor_hd3(where, code, start, 0, DC_AMPLITUDE_UA), 5)


# record of every corner

_FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$", re.MULTILINE)


def figures(log):
    return {name: float(value) for name, value in _FIGURE.findall(log)}


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        return "unknown (git rev-parse failed)"
    status = subprocess.run(["git", "status", "--porcelain", "--", "model", "bandpass", "spice", "xschem", "layout",
                             "signoff", "Makefile"], cwd=ROOT, capture_output=True, text=True)
    note = ", with the circuits, model or benches modified" if status.stdout.strip() else ""
    return head.stdout.strip() + note


def run_corner(corner, runs):
    out = runs / corner
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--out", str(out)]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (runs / f"{corner}.log").write_text(done.stdout + done.stderr)
    log = out / "spec" / BENCH / corner / "command.log"
    found = figures(log.read_text(errors="replace")) if log.is_file() else {}
    error = ""
    if done.returncode != 0 or not {"transistor_hd3_dbc", "transistor_dc_0ua_hd3_dbc"} <= found.keys():
        lines = (done.stdout + done.stderr).strip().splitlines()
        error = f"exit {done.returncode}: " + " / ".join(lines[-3:]) if lines else f"exit {done.returncode}, no output"
    return " ".join(command), found, error


def cell(found, name):
    return f"{found[name]:.1f}" if name in found else "failed"


def record(path, runs):
    runs.mkdir(parents=True, exist_ok=True)
    results = {corner: run_corner(corner, runs) for corner in CORNERS}
    lines = [
        "# HD3 of the model filter",
        "",
        f"Made by `make sweep-hd3` on commit {commit()}, {datetime.date.today().isoformat()}, which ran",
        "",
        *[f"    {command}" for command, _, _ in results.values()],
        "",
        "Each corner's model is fitted by the model bench at that corner and trim code. Every figure is",
        "HD3 of v(bp) at 1 MHz in dBc, by DFT over 10 periods after 20 us. The transistor figure is the",
        "extracted filter at 10 uA peak on 5 uA DC, the condition of the distortion bench, for the",
        "amplitude curve, and at 10 uA peak on 0 uA DC for the DC curve.",
        "",
        "The model's third-order term is an odd cubic about zero differential input, so the DC",
        "photocurrent, which only moves g3's input by about 25 mV at 5 uA, leaves the model's HD3 flat.",
        "The transistor points at 0 and 5 uA show how far the transistors' HD3 depends on it.",
        "",
        "## Against amplitude, on 5 uA DC",
        "",
        "| Peak (uA) | " + " | ".join(CORNERS) + " |",
        "|---|" + "---|" * len(CORNERS),
    ]

    def row(label, name):
        return f"| {label} | " + " | ".join(cell(results[corner][1], name) for corner in CORNERS) + " |"

    lines += [row(f"{peak:g}", f"amplitude_{tag(peak)}ua_hd3_dbc") for peak in AMPLITUDES_UA]
    lines.append(row(f"{DC_AMPLITUDE_UA:g}, transistors", "transistor_hd3_dbc"))
    lines += [
        "",
        "## Against DC photocurrent, at 10 uA peak",
        "",
        "| DC (uA) | " + " | ".join(CORNERS) + " |",
        "|---|" + "---|" * len(CORNERS),
    ]
    lines += [row(f"{idc:g}", f"dc_{tag(idc)}ua_hd3_dbc") for idc in PHOTOCURRENTS_UA]
    lines.append(row("0, transistors", "transistor_dc_0ua_hd3_dbc"))
    failures = [(corner, error) for corner, (_, _, error) in results.items() if error]
    lines += ["", "## Failed runs", ""]
    lines += [f"- {corner}: {error}" for corner, error in failures] or ["None."]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path}", flush=True)
    return not failures


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--record", type=Path, help="run every corner and write this record")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "work_hd3")
    arguments = parser.parse_args()
    if arguments.record:
        sys.exit(0 if record(arguments.record, arguments.runs) else 1)
    main(sweep)
