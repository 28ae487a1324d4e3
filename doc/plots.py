#!/usr/bin/env python3
"""Draw the datasheet's plots from the files of the last `signoff run signoff/bandpass.toml`."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from bandpass import ngspice  # noqa: E402

RUN = ROOT / "build" / "signoff" / "bandpass" / "spec"
CORNERS = ("tt", "slow", "fast")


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


if __name__ == "__main__":
    response(ROOT / "doc" / "response.png")
    function(ROOT / "doc" / "function.png")
