"""Each OTA alone, biased by bias_trim at the corner's trimmed code: Gm, phase and HD3 at 1 MHz, gout.

Usage: python3 -m bandpass.benches.ota [process res cap vdd temp], default tt typ typ 3.3 27.
"""

import argparse
import math
import os
import sys
from pathlib import Path

from .. import measure, ngspice, trim
from .common import ROOT, TOP, dut
from ..fixture import fixture

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
CELLS = ["ota_gyrator", "ota_resistor", "ota_replica", "bias_trim", "cap_array"]
SWING = 0.185
TONE = 1e6
SETTLE = 5e-6
PERIODS = 10
# role in the filter: cell, input that swings, number of the same cell
ROLES = {"g1": "ota_resistor", "g2": "ota_gyrator", "g3": "ota_gyrator"}


def header(folder, where, name="header.spice"):
    path = folder / name
    path.write_text("\n".join([
        f".lib {MODELS}/cornerMOShv.lib mos_{where.process}",
        f".lib {MODELS}/cornerRES.lib res_{where.res}",
        f".lib {MODELS}/cornerCAP.lib cap_{where.cap}",
        ".option method=gear reltol=1e-4",
        f".temp {where.temp:g}",
        f".param vdd={where.vdd:g}", ""]))
    return path


def cells(folder):
    path = folder / "cells.spice"
    path.write_text("".join(f".include {ROOT / 'build' / cell}.spice\n" for cell in CELLS))
    return path


def bench(cell, code, source, control, models, netlist, vdd):
    bits = [(code >> bit) & 1 for bit in range(4)]
    return "\n".join([
        f"* {cell} alone",
        f".include {models}",
        f".include {netlist}",
        f"Vdd vdd 0 {vdd:g}",
        "Iref iref 0 10u",
        *[f"Vt{bit} t{bit} 0 {vdd * level:g}" for bit, level in enumerate(bits)],
        "Xbias vdd 0 iref t0 t1 t2 t3 vref vtail vcasn vcasp bias_trim",
        f"Vin inp vref {source}",
        "* The output current must not flow into vref, a divider node: hold out at a buffered copy.",
        "Ehold hold 0 vref 0 1",
        "Vout out hold dc 0",
        f"Xota inp vref out vtail vcasn vcasp vdd 0 {cell}",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        control, ".endc", ".end", ""])


def characterise(folder, where):
    folder.mkdir(parents=True, exist_ok=True)
    models, netlist = header(folder, where), cells(folder)
    whole = folder / "whole.spice"
    whole.write_text(f".include {netlist}\n.include {TOP}\n")
    code, _ = trim.search(models, whole, folder / "trim", dut() + "\n" + fixture(idc="5u", iac=1))
    print(f"mos_{where.process} res_{where.res} cap_{where.cap} {where.vdd:g} V {where.temp:g} C, "
          f"trim code {code} (found at 27 C and 3.3 V)")
    print(f"{'ota':4} {'cell':13} {'Gm uS':>8} {'phase deg':>10} {'HD3 dBc':>8} {'gout nS':>8}")
    for role, cell in ROLES.items():
        name = f"ota_{role}"
        control = (f"ac lin 1 {TONE:g} {TONE:g}\nlet y = i(vout)\nwrdata {name}_ac.txt y\n"
                   f"tran 1n {SETTLE + PERIODS / TONE:g} 0 2n\nwrdata {name}_tran.txt i(vout)\n")
        ngspice.run(bench(cell, code, f"dc 0 ac 1 sin(0 {SWING} {TONE:g})", control, models, netlist,
                          where.vdd), folder, name=name)
        ac = ngspice.read_wrdata(folder / f"{name}_ac.txt", ["y"])["y"][0]
        tran = ngspice.read_wrdata(folder / f"{name}_tran.txt", ["i(vout)"])
        hd3 = measure.hd3_dbc(tran["scale"], tran["i(vout)"], TONE, SETTLE, PERIODS)

        output = bench(cell, code, "dc 0", "ac lin 1 1k 1k\nlet y = i(vdrive)\nwrdata out.txt y\n",
                       models, netlist, where.vdd).replace("Vout out hold dc 0", "Vdrive out hold dc 0 ac 1")
        ngspice.run(output, folder, name=f"{name}_gout")
        # i(V) is the current the OTA pushes into the source's plus terminal
        gout = -ngspice.read_wrdata(folder / "out.txt", ["y"])["y"][0].real
        phase = math.degrees(math.atan2(ac.imag, ac.real))
        print(f"{role:4} {cell:13} {abs(ac) * 1e6:8.2f} {phase:10.3f} {hd3:8.1f} {gout * 1e9:8.1f}")


def arguments(argv):
    parser = argparse.ArgumentParser(description="each OTA alone at one corner")
    parser.add_argument("process", nargs="?", default="tt", choices=["tt", "ss", "ff", "sf", "fs"])
    parser.add_argument("res", nargs="?", default="typ", choices=["typ", "wcs", "bcs"])
    parser.add_argument("cap", nargs="?", default="typ", choices=["typ", "wcs", "bcs"])
    parser.add_argument("vdd", nargs="?", default=3.3, type=float)
    parser.add_argument("temp", nargs="?", default=27.0, type=float)
    return parser.parse_args(argv)


if __name__ == "__main__":
    try:
        where = arguments(sys.argv[1:])
        characterise(ROOT / "build" / "ota" / f"{where.process}_{where.res}_{where.cap}_{where.vdd:g}_{where.temp:g}",
                     where)
    except Exception as error:
        print(f"ota bench failed: {error}", file=sys.stderr)
        sys.exit(1)
