"""Loop: return ratio of the Gm lock at codes 0, 7 and 15, broken at the gates that vtail drives inside bias_trim."""

import re
from pathlib import Path

import numpy as np

from .. import measure, ngspice
from .common import deck, dut, emit, fixture, main

CODES = (0, 7, 15)
# the replica's tails and the cascode-bias copy of a tail are the loop's inner end
INNER = ("xrep", "xta")


def broken_cells(where):
    """A copy of the bench's cells in which the inner end of the loop hangs on its own node vtail_loop."""
    text = where.netlist.read_text()
    includes = re.findall(r'^\.include\s+"?([^"\s]+)"?', text, re.MULTILINE)
    bias = [path for path in includes if Path(path).name == "bias_trim.spice"]
    if len(bias) != 1:
        raise RuntimeError(f"expected one bias_trim netlist in {where.netlist}, found {len(bias)}")
    lines, broken = [], set()
    for line in Path(bias[0]).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() in INNER and "vtail" in words[1:]:
            words = [("vtail_loop" if word == "vtail" else word) for word in words]
            broken.add(words[0].lower())
            line = " ".join(words)
        lines.append(line)
    if broken != set(INNER):
        raise RuntimeError(f"bias_trim has no {', '.join(sorted(set(INNER) - broken))} on vtail")
    cell = "\n".join(lines) + "\n"
    # Middlebrook voltage injection: the tail gates are a capacitive load on a low-impedance driver.
    cell = re.sub(r"^(\.ends\b.*)$", "Vloop vtail_loop vtail dc 0 ac 1\n\\1", cell, count=1,
                  flags=re.IGNORECASE | re.MULTILINE)
    copy = where.directory / "bias_trim_loop.spice"
    copy.write_text(cell)
    # the drawn cells may stand inline in the netlist, so only the bias_trim include is replaced
    include = re.compile(rf'^\.include\s+"?{re.escape(bias[0])}"?\s*$', re.MULTILINE)
    text, count = include.subn(f".include {copy}", text, count=1)
    if count != 1:
        raise RuntimeError(f"the bias_trim include of {where.netlist} was not replaced")
    cells = where.directory / "loop_cells.spice"
    cells.write_text(text)
    return cells


def loop(where):
    cells = broken_cells(where)
    margins = []
    for code in CODES:
        body = dut() + "\n" + fixture(idc="5u", iac=None, code=code)
        control = ("ac dec 40 100 100meg\n"
                   "let ret = -v(xdut.vtail)/v(xdut.xbias.vtail_loop)\n"
                   f"wrdata loop_{code}.txt ret\n")
        text = deck(where, f"loop at code {code}", body, control).replace(
            f".include {where.netlist.resolve()}", f".include {cells}")
        ngspice.run(text, where.directory, name=f"loop_{code}")
        data = ngspice.read_wrdata(where.directory / f"loop_{code}.txt", ["ret"])
        margin = measure.phase_margin(data["scale"], data["ret"])
        crossing = data["scale"][np.argmin(np.abs(np.abs(data["ret"]) - 1))]
        print(f"loop at code {code}: phase margin {margin:.1f} deg near {crossing / 1e3:.0f} kHz", flush=True)
        margins.append(margin)
        emit("phase_margin_deg", margin)
    worst, index = measure.worst(margins, "min")
    print(f"loop: worst phase margin {worst:.1f} deg at code {CODES[index]}", flush=True)


if __name__ == "__main__":
    main(loop)
