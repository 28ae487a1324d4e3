"""Input offset of the lock's replica at tt, 27 C, 3.3 V over twenty mismatch seeds, biased at the code-7 lock."""

import statistics
import sys
from types import SimpleNamespace

from .. import ngspice
from .common import ROOT, TOP, dut
from . import ota
from .ota import cells
from ..fixture import fixture

SEEDS = range(1, 21)
CODE = 7
REPLICA = "ota_replica"
BIAS = ("v(xdut.vtail)", "v(xdut.vcasn)", "v(xdut.vcasp)", "v(xdut.vref)")
# R_REF's two ends: the voltage that the replica turns into the DAC current
V_R = ("v(xdut.xbias.inp)", "v(xdut.xbias.inn)")
# Gm moves by the offset over V_R, and the trim range holds 3 % of it at one sigma
LIMIT_PCT = 3.0


def header(folder, mismatch):
    suffix = "_mismatch" if mismatch else ""
    where = SimpleNamespace(process=f"tt{suffix}", res=f"typ{suffix}", cap=f"typ{suffix}", vdd=3.3, temp=27)
    return ota.header(folder, where, name=f"header{suffix}.spice")


def bias(folder, netlist):
    """Nominal lock at the code: the bias that the replica sees."""
    deck = "\n".join(["* lock at code 7", f".include {header(folder, False)}", f".include {netlist}",
                      f".include {TOP}", dut(), fixture(idc="5u", iac=None, code=CODE),
                      ".control", "set num_threads=1", "op", "print " + " ".join(BIAS + V_R), ".endc", ".end", ""])
    return ngspice.read_figures(ngspice.run(deck, folder, name="lock"), list(BIAS + V_R))


def spread(offsets, v_r):
    """(mean, one sigma, one sigma in percent of V_R) of the offsets in volts."""
    if len(offsets) < 2:
        raise ValueError(f"need two offsets or more, got {len(offsets)}")
    if not v_r > 0:
        raise ValueError(f"V_R must be positive, got {v_r!r}")
    sigma = statistics.stdev(offsets)
    return statistics.mean(offsets), sigma, 100.0 * sigma / v_r


def offsets(folder):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = cells(folder)
    point = bias(folder, netlist)
    models = header(folder, True)
    found = []
    for seed in SEEDS:
        deck = "\n".join([
            f"* replica offset, seed {seed}", f".include {models}", f".include {netlist}",
            f".option seed={seed}", "Vdd vdd 0 3.3",
            f"Vt vtail 0 {point['v(xdut.vtail)']:.6g}", f"Vcn vcasn 0 {point['v(xdut.vcasn)']:.6g}",
            f"Vcp vcasp 0 {point['v(xdut.vcasp)']:.6g}", f"Vin in 0 {point['v(xdut.vref)']:.6g}",
            f"Vo out 0 {point['v(xdut.vref)']:.6g}",
            f"X1 in in out vtail vcasn vcasp vdd 0 {REPLICA}",
            "Vgm gin in dc 0 ac 1", f"X2 gin in gout vtail vcasn vcasp vdd 0 {REPLICA}",
            f"Vgo gout 0 {point['v(xdut.vref)']:.6g}",
            ".control", "set num_threads=1", "op", "print i(vo)", "ac lin 1 1k 1k", "print mag(i(vgo))",
            ".endc", ".end", ""])
        figures = ngspice.read_figures(ngspice.run(deck, folder, name=f"seed_{seed}"), ["i(vo)", "mag(i(vgo))"])
        # the output current with shorted inputs, referred to the input through the Gm of a second copy
        found.append(-figures["i(vo)"] / figures["mag(i(vgo))"])
        print(f"seed {seed:2d}: replica offset {found[-1] * 1e3:+.2f} mV")
    v_r = point[V_R[0]] - point[V_R[1]]
    mean, sigma, percent = spread(found, v_r)
    print(f"replica offset: mean {mean * 1e3:+.2f} mV, one sigma {sigma * 1e3:.2f} mV over {len(found)} seeds, "
          f"{percent:.2f} % of V_R = {v_r * 1e3:.1f} mV ({'within' if percent <= LIMIT_PCT else 'over'} "
          f"{LIMIT_PCT:g} %)")
    return found


if __name__ == "__main__":
    try:
        offsets(ROOT / "build" / "offset")
    except Exception as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
