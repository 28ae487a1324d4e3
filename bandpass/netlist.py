"""MOS instance paths of the DUT, read from the SPICE netlists, for probing operating points."""

import re
from pathlib import Path

MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
_INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?', re.IGNORECASE | re.MULTILINE)


class NetlistError(ValueError):
    pass


def subcircuits(paths):
    """Subcircuit name -> list of (instance, model), following .include lines."""
    cells, seen, queue = {}, set(), [Path(p) for p in paths]
    while queue:
        path = queue.pop(0).resolve()
        if path in seen:
            continue
        seen.add(path)
        if not path.exists():
            raise NetlistError(f"missing netlist {path}")
        text = path.read_text()
        queue += [Path(p) if Path(p).is_absolute() else path.parent / p for p in _INCLUDE.findall(text)]
        current = None
        for line in text.splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                current = words[1].lower()
                cells[current] = []
            elif head == ".ends":
                current = None
            elif current and head.startswith("x"):
                plain = [w for w in words if "=" not in w]
                cells[current].append((head, plain[-1].lower()))
    return cells


def devices(paths, top="bandpass", instance="xdut"):
    """Every MOS device under the top instance as (ngspice path, cell, local name, model)."""
    cells = subcircuits(paths)
    if top not in cells:
        raise NetlistError(f"no subcircuit {top}")
    found = []

    def walk(cell, prefix):
        for name, model in cells[cell]:
            if model in MOS:
                found.append((f"n.{prefix}.{name}.n{model}", cell, name, model))
            elif model in cells:
                walk(model, f"{prefix}.{name}")
            else:
                continue

    walk(top, instance)
    if not found:
        raise NetlistError(f"no MOS device under {top}")
    return found
