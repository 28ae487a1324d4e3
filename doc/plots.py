#!/usr/bin/env python3
"""Draw the datasheet's plots from the last sign-off run and the sweep runs under build/."""
import csv
import sys
import traceback
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from bandpass import ngspice  # noqa: E402

RUN = ROOT / "build" / "signoff" / "bandpass" / "spec"
SWEEPS = ROOT / "build" / "work_sweeps"
CORNERS = ("tt", "slow", "fast")
DPI = 100


def rows(name):
    """The rows of a sweep's CSV (make sweep-NAME), with numbers as floats."""
    path = SWEEPS / f"{name}.csv"
    with path.open() as handle:
        table = list(csv.DictReader(handle))
    if not table:
        raise ValueError(f"{path}: no rows")
    for row in table:
        for key, value in row.items():
            if key not in ("corner", "photocurrent"):
                row[key] = float(value) if value not in ("", "nan") else float("nan")
    return table


def response(out):
    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    for corner in CORNERS:
        data = ngspice.read_wrdata(RUN / "response" / corner / "response_5u.txt", ["v(bp)"])
        ax.semilogx(data["scale"] / 1e6, 20 * np.log10(np.abs(data["v(bp)"])), label=corner)
    ax.set_xticks([0.3, 0.5, 0.7, 1, 1.5, 2, 3])
    ax.set_xticklabels(["0.3", "0.5", "0.7", "1", "1.5", "2", "3"])
    ax.minorticks_off()
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("|v(bp) / i(photodiode)| (dBohm)")
    ax.set_ylim(60, 90)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(title="corner, trimmed")
    ax.set_title("Transimpedance after trim, 5 uA, extracted OTAs and capacitors (response bench)", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def function(out):
    data = ngspice.read_wrdata(RUN / "function" / "tt" / "function_5u.txt", ["v(bp)"])
    fig, ax = plt.subplots(figsize=(5.5, 3.0), dpi=110)
    ax.plot(data["scale"] * 1e6, data["v(bp)"], lw=0.8)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("v(bp) (V)")
    ax.grid(True, alpha=0.3)
    ax.set_title("tt: 10 uA at f0, 10 uA at 3 f0, 5 uA DC, extracted OTAs and capacitors (function bench)", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def codes(out):
    table = rows("codes")
    fig, ax = plt.subplots(figsize=(5.5, 3.2), dpi=DPI)
    for corner in CORNERS:
        points = [row for row in table if row["corner"] == corner]
        ax.plot([row["code"] for row in points], [row["f0_khz"] for row in points], marker=".", label=corner)
        trimmed = [row for row in points if row["trim"] == 1]
        ax.plot([row["code"] for row in trimmed], [row["f0_khz"] for row in trimmed], "ko", mfc="none")
    ax.axhspan(950, 1050, color="0.9", zorder=0)
    ax.set_xlabel("trim code")
    ax.set_ylabel("f0 (kHz)")
    ax.set_xticks(range(0, 16, 3))
    ax.grid(True, alpha=0.3)
    ax.legend(title="corner, own supply and temperature", fontsize=7, title_fontsize=7)
    ax.set_title("f0 against trim code, 5 uA (circles: the trim's code; band: 950 to 1050 kHz)", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def temperature(out):
    table = [row for row in rows("temperature") if row["photocurrent"] == "5uA"]
    fig, ax = plt.subplots(figsize=(5.5, 3.2), dpi=DPI)
    for corner in CORNERS:
        points = sorted((row for row in table if row["corner"] == corner), key=lambda row: row["temp"])
        code = int(points[0]["code"]) if points else None
        ax.plot([row["temp"] for row in points], [row["f0_khz"] for row in points], marker="o",
                label=f"{corner}, code {code}")
    ax.axhspan(950, 1050, color="0.9", zorder=0)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("f0 (kHz)")
    ax.grid(True, alpha=0.3)
    ax.legend(title="corner, trimmed at 27 C, 3.3 V", fontsize=7, title_fontsize=7)
    ax.set_title("f0 against temperature at each corner's supply, 5 uA", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def noise(out):
    table = rows("noise")
    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=DPI)
    for number, corner in enumerate(CORNERS):
        for photocurrent, style in (("5uA", "-"), ("0A", ":")):
            points = [row for row in table if row["corner"] == corner and row["photocurrent"] == photocurrent]
            ax.loglog([row["frequency_hz"] / 1e6 for row in points], [row["density_pa_rthz"] for row in points],
                      style, color=f"C{number}", label=f"{corner}, {photocurrent}")
    ax.plot([1], [10], "kv", label="limit at 1 MHz")
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("input-referred noise (pA/rtHz)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(ncol=3, fontsize=7)
    ax.set_title("Input-referred noise after trim, extracted OTAs and capacitors (spectrum bench)", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def mismatch(out):
    table = [row for row in rows("mismatch") if row["photocurrent"] == "5uA"]
    fig, ax = plt.subplots(figsize=(5.5, 3.2), dpi=DPI)
    every = [row["f0_khz"] for row in table]
    bins = np.arange(min(940, 4 * np.floor(min(every) / 4)), max(1062, max(every) + 4), 4)
    for corner in ("tt", "slow", "slow at 85 C"):
        values = [row["f0_khz"] for row in table if row["corner"] == corner]
        ax.hist(values, bins=bins, alpha=0.6, label=f"{corner}, {len(values)} samples")
    for edge in (950, 1050):
        ax.axvline(edge, color="0.3", lw=0.8)
    ax.set_xlabel("f0 after trim, 5 uA (kHz)")
    ax.set_ylabel("samples")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7)
    ax.set_title("f0 over mismatch, each sample trimmed for itself (response bench)", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def hd3(out):
    """HD3 of the model filter against amplitude on 5 uA DC, from the make sweep-hd3 runs."""
    amplitudes = (2, 5, 10, 15, 20)
    fig, ax = plt.subplots(figsize=(5.5, 3.2), dpi=DPI)
    for number, corner in enumerate(CORNERS):
        log = (ROOT / "build" / "work_hd3" / corner / "spec" / "model_hd3" / corner / "command.log").read_text()
        found = dict(line.split(" = ") for line in log.splitlines() if " = " in line and line.count("=") == 1)
        values = [float(found[f"amplitude_{peak}ua_hd3_dbc"]) for peak in amplitudes]
        ax.plot(amplitudes, values, "o-", color=f"C{number}", label=f"{corner}, model")
        ax.plot([10], [float(found["transistor_hd3_dbc"])], "x", color=f"C{number}", markersize=9,
                label=f"{corner}, transistors")
    ax.axhline(-50, color="0.3", lw=0.8)
    ax.set_xlabel("input at 1 MHz (uA peak), 5 uA DC")
    ax.set_ylabel("HD3 (dBc)")
    ax.grid(True, alpha=0.3)
    ax.legend(ncol=2, fontsize=7)
    ax.set_title("HD3 of the model filter, with the extracted filter at 10 uA (model_hd3 bench)", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


PLOTS = {
    "response.png": response,
    "function.png": function,
    "f0_codes.png": codes,
    "temperature.png": temperature,
    "noise.png": noise,
    "mismatch.png": mismatch,
    "hd3.png": hd3,
}


def main(names):
    failed = []
    for name in names or PLOTS:
        try:
            PLOTS[name](ROOT / "doc" / name)
            print(f"plots: wrote doc/{name}")
        except Exception:
            traceback.print_exc()
            failed.append(name)
        plt.close("all")
    if failed:
        print(f"plots: not drawn: {', '.join(failed)}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
