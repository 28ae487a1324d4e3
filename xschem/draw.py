#!/usr/bin/env python3
"""Type out an xschem schematic and symbol from a cell's device table (xschem/CELL.cir)."""
import re
import sys
from pathlib import Path

KIT = "sg13g2_pr"

# kit symbols: pin order in the table, pin name, offset from the symbol origin
RESISTORS = ("rppd", "rhigh")
SYMBOLS = {
    "sg13_hv_nmos": [("D", 20, -30), ("G", -20, 0), ("S", 20, 30), ("B", 20, 0)],
    "sg13_hv_pmos": [("D", 20, 30), ("G", -20, 0), ("S", 20, -30), ("B", 20, 0)],
    "rppd": [("P", 0, -30), ("M", 0, 30)],
    "rhigh": [("P", 0, -30), ("M", 0, 30)],
    "cap_cmim": [("c0", 0, -30), ("c1", 0, 30)],
}

COLUMN_PITCH = 420
ROW_PITCH = 160
ROWS = 8
PORT_PITCH = 40


class TableError(ValueError):
    pass


def parse(path):
    cell, ports, devices = None, [], []
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line, _, note = raw.partition(";")
        line, note = line.strip(), note.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            cell, ports = words[1], words[2:]
        elif head == ".ends":
            break
        elif head.startswith("x"):
            params = [w for w in words[1:] if "=" in w]
            plain = [w for w in words[1:] if "=" not in w]
            if len(plain) < 2:
                raise TableError(f"{path}:{number}: no nets or model")
            devices.append({"name": words[0][1:], "nets": plain[:-1], "model": plain[-1],
                            "params": dict(p.split("=", 1) for p in params), "note": note})
        else:
            raise TableError(f"{path}:{number}: only X devices are drawn: {line}")
    if cell is None:
        raise TableError(f"{path}: no .subckt line")
    return cell, ports, devices


def pins_of(model, cells):
    if model in SYMBOLS:
        return SYMBOLS[model], f"{KIT}/{model}.sym"
    if model in cells:
        return symbol_pins(cells[model]), f"{model}.sym"
    raise TableError(f"unknown device {model}")


def symbol_pins(ports):
    half = (len(ports) + 1) // 2
    pins = []
    for index, port in enumerate(ports):
        side = -1 if index < half else 1
        row = index if index < half else index - half
        pins.append((port, side * 80, row * 40 - (half - 1) * 20))
    return pins


def attributes(device):
    params = dict(device["params"])
    model = device["model"]
    if model in RESISTORS:
        body = device["nets"][2] if len(device["nets"]) > 2 else "vss"
        params.setdefault("b", "0")
        params.setdefault("m", "1")
        return f"name={device['name']} model={model} spiceprefix=X body={body} " + \
            " ".join(f"{k}={v}" for k, v in params.items())
    if model in SYMBOLS:
        params.setdefault("m", "1")
        if model.startswith("sg13_hv"):
            params.setdefault("ng", "1")
        return f"name={device['name']} model={model} spiceprefix=X " + \
            " ".join(f"{k}={v}" for k, v in params.items())
    if params:
        raise TableError(f"X{device['name']}: a project cell takes no parameters")
    return f"name=X{device['name']}"


def label(x, y, net, flip, name):
    return f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name={name} lab={net}}}"


def schematic(cell, ports, devices, cells, source):
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(f"T {{{cell}: typed out by xschem/draw.py from xschem/{source}; edit the table, not this file}}"
                 f" 0 -140 0 0 0.4 0.4 {{}}")
    for index, port in enumerate(ports):
        y = index * PORT_PITCH
        lines.append(f"C {{iopin.sym}} -300 {y} 0 1 {{name=p{index} lab={port}}}")
    for index, device in enumerate(devices):
        x = (index // ROWS) * COLUMN_PITCH
        y = (index % ROWS) * ROW_PITCH
        pins, symbol = pins_of(device["model"], cells)
        nets = device["nets"]
        if device["model"] in RESISTORS:
            nets = nets[:2]
        if len(nets) != len(pins):
            raise TableError(f"X{device['name']}: {len(nets)} nets for {len(pins)} pins")
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes(device)}}}")
        for (pin, dx, dy), net in zip(pins, nets):
            lines.append(label(x + dx, y + dy, net, 1 if dx < 0 else 0, f"l{index}_{pin}"))
        if device["note"]:
            lines.append(f"T {{{device['note']}}} {x + 110} {y - 10} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def symbol(cell, ports):
    # primitive, so a parent's netlist instances the cell without a second copy of its subcircuit
    pins = symbol_pins(ports)
    top = min(y for _, _, y in pins) - 20
    bottom = max(y for _, _, y in pins) + 20
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
             "K {type=primitive\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}",
             "V {}", "S {}", "E {}",
             f"P 4 5 -60 {top} 60 {top} 60 {bottom} -60 {bottom} -60 {top} {{}}",
             f"T {{@symname}} -50 {bottom + 5} 0 0 0.25 0.25 {{}}",
             f"T {{@name}} -50 {top - 25} 0 0 0.25 0.25 {{}}"]
    for port, x, y in pins:
        inner = -60 if x < 0 else 60
        lines.append(f"L 4 {x} {y} {inner} {y} {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir=inout}}")
        anchor = (inner + 5, 0) if x < 0 else (inner - 5, 1)
        lines.append(f"T {{{port}}} {anchor[0]} {y - 6} 0 {anchor[1]} 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def drawings(folder):
    """Every table in the folder as {file name: text} of its schematic and symbol."""
    parsed = {path: parse(path) for path in sorted(Path(folder).glob("*.cir"))}
    cells = {cell: ports for cell, ports, _ in parsed.values()}
    out = {}
    for path, (cell, ports, devices) in parsed.items():
        out[f"{path.stem}.sch"] = schematic(cell, ports, devices, cells, path.name)
        out[f"{path.stem}.sym"] = symbol(cell, ports)
    return out


def main(argv):
    folder = Path(__file__).resolve().parent
    for name, text in drawings(folder).items():
        (folder / name).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
