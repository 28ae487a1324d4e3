"""Magic's flat extraction of a drawn cell, with parallel fingers merged and schematic names: extracted.py RAW SCHEMATIC OUT.

The layout draws every finger as its own device, so Magic's netlist holds about 25 times the
devices of the schematic and the filter benches run ten times slower on it. Fingers that share all
four nets are one device with ng fingers, so they are merged (widths, junction areas and perimeters
summed), shorted dummies are dropped, and nets and devices take the schematic's names by matching
device to device from the ports inwards. Every capacitor Magic extracted is kept.

Magic books the whole diffusion of a net on one terminal, NMOS or PMOS alike, so a PMOS drain's
junction to the N-well could be simulated as an NMOS junction to vss. Each net's junction area and
perimeter are therefore shared out among all its source and drain terminals by width first.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
TWO_TERMINAL = ("rppd", "rhigh", "cap_cmim")
JUNCTION = ("ad", "as", "pd", "ps")
NONE = {"ad": 1e-24, "as": 1e-24, "pd": 1e-12, "ps": 1e-12}
_VALUE = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
_SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class ExtractionError(ValueError):
    pass


def number(text):
    match = _VALUE.match(text.strip().lower())
    if not match or match.group(2) not in _SCALE:
        raise ExtractionError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * _SCALE[match.group(2)]


def _cards(text):
    lines = []
    for line in text.splitlines():
        line = line.split("$", 1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def parse(text):
    """(subcircuit name, ports, devices, capacitors) of the one subcircuit in a netlist."""
    name, ports, devices, capacitors = None, None, [], []
    for card in _cards(text):
        words = card.split()
        head = words[0].lower()
        if head == ".subckt":
            if name is not None:
                raise ExtractionError("more than one subcircuit")
            name, ports = words[1], words[2:]
        elif head == ".ends":
            continue
        elif head.startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            devices.append({"name": words[0], "nets": plain[:-1], "model": plain[-1].lower(), "params": params})
        elif head.startswith("c"):
            if len(words) != 4:
                raise ExtractionError(f"capacitor card with {len(words)} fields: {card}")
            capacitors.append((words[1], words[2], number(words[3])))
        elif head.startswith("r") and len(words) == 4 and number(words[3]) >= 1e12:
            continue
        else:
            raise ExtractionError(f"unexpected card: {card}")
    if name is None:
        raise ExtractionError("no subcircuit")
    return name, ports, devices, capacitors


# junctions

def _sides(device):
    return (device["nets"][0], "ad", "pd"), (device["nets"][2], "as", "ps")


def share_junctions(devices):
    """MOS devices with each net's junction area and perimeter shared out by terminal width."""
    mos = [device for device in devices if device["model"] in MOS and len(device["nets"]) == 4]
    totals = defaultdict(lambda: {"area": 0.0, "perimeter": 0.0, "width": 0.0})
    for device in mos:
        width = number(device["params"]["w"])
        for net, area, perimeter in _sides(device):
            totals[net]["area"] += number(device["params"].get(area, "0"))
            totals[net]["perimeter"] += number(device["params"].get(perimeter, "0"))
            totals[net]["width"] += width
    shared = {}
    for device in mos:
        params = dict(device["params"])
        fraction = number(params["w"])
        for net, area, perimeter in _sides(device):
            params[area] = repr(totals[net]["area"] * fraction / totals[net]["width"])
            params[perimeter] = repr(totals[net]["perimeter"] * fraction / totals[net]["width"])
        shared[id(device)] = dict(device, params=params)
    return [shared.get(id(device), device) for device in devices]


# finger groups

def _finger_key(device):
    drain, gate, source, bulk = device["nets"]
    return (device["model"], device["params"]["l"], gate, bulk, frozenset((drain, source)))


def groups(devices):
    """Layout devices merged: MOS fingers on the same nets, one entry per resistor or capacitor."""
    merged, single = defaultdict(list), []
    for device in devices:
        if device["model"] in MOS:
            if len(device["nets"]) != 4:
                raise ExtractionError(f"{device['name']}: {len(device['nets'])} nets on a MOS device")
            if len(set(device["nets"])) == 1:
                continue
            merged[_finger_key(device)].append(device)
        elif device["model"] in TWO_TERMINAL:
            if device["model"] == "cap_cmim" and device["nets"][0] == device["nets"][1]:
                continue
            single.append(device)
        else:
            raise ExtractionError(f"{device['name']}: unknown model {device['model']}")
    found = []
    for (model, length, gate, bulk, pair), fingers in merged.items():
        drain = fingers[0]["nets"][0]
        source = next(iter(pair - {drain}), drain)
        totals = dict.fromkeys(("w",) + JUNCTION, 0.0)
        for finger in fingers:
            flipped = finger["nets"][0] != drain
            for key in totals:
                if key not in finger["params"] and key != "w":
                    continue
                target = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(key, key) if flipped else key
                totals[target] += number(finger["params"][key])
        found.append({"model": model, "l": number(length), "w": totals["w"], "ng": len(fingers),
                      "nets": [drain, gate, source, bulk], "junction": {k: totals[k] for k in JUNCTION}})
    for device in single:
        found.append({"model": device["model"], "l": number(device["params"]["l"]),
                      "w": number(device["params"]["w"]), "ng": 1, "nets": list(device["nets"][:2]),
                      "junction": {}, "extra": device["nets"][2:]})
    return found


# schematic matching

def _schematic_devices(devices):
    found = []
    for device in devices:
        params = device["params"]
        if device["model"] in MOS:
            nets = list(device["nets"])
        elif device["model"] in TWO_TERMINAL:
            nets = list(device["nets"][:2])
        else:
            raise ExtractionError(f"{device['name']}: unknown model {device['model']} in the schematic")
        found.append({"name": device["name"], "model": device["model"], "nets": nets, "l": number(params["l"]),
                      "w": number(params["w"]), "ng": int(float(params.get("ng", "1"))),
                      "m": int(float(params.get("m", "1")))})
    return found


def _close(a, b):
    return abs(a - b) <= 1e-3 * max(abs(a), abs(b), 1e-12)


def _options(wanted, group):
    """Pairings of schematic and layout nets; drain and source, or a resistor's ends, may swap."""
    if wanted["model"] in MOS:
        fixed = [(wanted["nets"][1], group["nets"][1]), (wanted["nets"][3], group["nets"][3])]
        straight = [(wanted["nets"][0], group["nets"][0]), (wanted["nets"][2], group["nets"][2])]
        crossed = [(wanted["nets"][0], group["nets"][2]), (wanted["nets"][2], group["nets"][0])]
        return [fixed + straight, fixed + crossed]
    return [list(zip(wanted["nets"], group["nets"])), list(zip(wanted["nets"], reversed(group["nets"])))]


def _consistent(pairing, names, known):
    for schematic, layout in pairing:
        if names.get(layout, schematic) != schematic or known.get(schematic, layout) != layout:
            return False
    return True


def _fits(wanted, group, names, known):
    """Index of the one pairing that fits, "both" while the orientation is still open, or None."""
    if group["model"] != wanted["model"] or not _close(group["l"], wanted["l"]):
        return None
    if not _close(group["w"], wanted["w"] * wanted["m"]):
        return None
    options = [index for index, pairing in enumerate(_options(wanted, group))
               if _consistent(pairing, names, known)]
    if not options:
        return None
    ends = (group["nets"][0], group["nets"][2]) if wanted["model"] in MOS else tuple(group["nets"])
    if len(options) == 2 and ends[0] != ends[1]:
        return "both"
    return options[0]


def _assign(wanted, group, option, names, known):
    pairing = _options(wanted, group)[option]
    if option == 1 and wanted["model"] in MOS:
        group["nets"][0], group["nets"][2] = group["nets"][2], group["nets"][0]
        junction = group["junction"]
        junction["ad"], junction["as"] = junction["as"], junction["ad"]
        junction["pd"], junction["ps"] = junction["ps"], junction["pd"]
    elif option == 1:
        group["nets"].reverse()
    for schematic, layout in pairing:
        names[layout] = schematic
        known[schematic] = layout


def match(schematic_devices, layout_groups, ports):
    """Schematic name of every layout group and net, matched from the ports inwards."""
    names = {port: port for port in ports}
    known = dict(names)
    remaining = list(layout_groups)
    matched = []
    pending = list(schematic_devices)
    while pending:
        progress = False
        for wanted in list(pending):
            candidates = [(group, option) for group in remaining
                          if (option := _fits(wanted, group, names, known)) is not None]
            if not candidates:
                raise ExtractionError(f"{wanted['name']}: no layout device fits "
                                      f"({wanted['model']} w={wanted['w']:.3g} l={wanted['l']:.3g})")
            # identical parallel units, such as the capacitor array's, are interchangeable
            first = sorted(candidates[0][0]["nets"])
            if len(candidates) > 1 and not all(sorted(group["nets"]) == first and
                                               all(net in names for net in group["nets"])
                                               for group, _ in candidates):
                continue
            group, option = candidates[0]
            if option == "both":
                continue
            _assign(wanted, group, option, names, known)
            remaining.remove(group)
            matched.append((wanted, group))
            pending.remove(wanted)
            progress = True
        if not progress:
            raise ExtractionError("ambiguous: " + ", ".join(device["name"] for device in pending))
    if remaining:
        raise ExtractionError(f"{len(remaining)} layout devices match nothing in the schematic")
    return matched, names


# output
# pre_layout=0 drops the kit model's estimate of the fringe and overlap that the extraction holds

def _format(value):
    return f"{value:.6g}"


def reduce(raw_text, schematic_text):
    cell, layout_ports, devices, capacitors = parse(raw_text)
    schematic_cell, ports, schematic, _ = parse(schematic_text)
    if cell.lower() != schematic_cell.lower():
        raise ExtractionError(f"layout cell {cell} against schematic {schematic_cell}")
    if sorted(layout_ports) != sorted(ports):
        raise ExtractionError(f"ports {' '.join(layout_ports)} against {' '.join(ports)}")
    matched, names = match(_schematic_devices(schematic), groups(share_junctions(devices)), ports)

    lines = [f"* {cell}: Magic extraction typed out by layout/extracted.py, parallel fingers merged",
             f".subckt {schematic_cell} {' '.join(ports)}"]
    for wanted, group in matched:
        nets = [names[net] for net in group["nets"]]
        if wanted["model"] in MOS:
            # A zero would make the kit's model compute its own area, so the side of a net that
            # Magic gave no diffusion gets a negligible one.
            junction = " ".join(f"{key}={_format(max(group['junction'][key], NONE[key]))}" for key in JUNCTION)
            lines.append(f"{wanted['name']} {' '.join(nets)} {wanted['model']} w={_format(group['w'])} "
                         f"l={_format(group['l'])} ng={group['ng']} {junction} pre_layout=0")
        elif wanted["model"] == "cap_cmim":
            lines.append(f"{wanted['name']} {' '.join(nets)} cap_cmim w={_format(group['w'])} l={_format(group['l'])}")
        else:
            body = names.get(group["extra"][0], "vss") if group["extra"] else "vss"
            lines.append(f"{wanted['name']} {' '.join(nets)} {body} {wanted['model']} w={_format(group['w'])} "
                         f"l={_format(group['l'])} b=0 m=1")

    # wiring: nets no device touches hang on vss through a huge resistor, as Magic's own netlists do
    wiring = defaultdict(float)
    floating = set()
    for first, second, value in capacitors:
        a, b = names.get(first), names.get(second)
        for net, mapped in ((first, a), (second, b)):
            if mapped is None:
                floating.add(net)
        a = a or _internal(first)
        b = b or _internal(second)
        if a != b:
            wiring[tuple(sorted((a, b)))] += value
    for index, ((a, b), value) in enumerate(sorted(item for item in wiring.items() if item[1] > 0)):
        lines.append(f"Cw{index} {a} {b} {_format(value)}")
    for index, net in enumerate(sorted(floating)):
        lines.append(f"Rfloat{index} {_internal(net)} vss 1e15")
    lines.append(f".ends {schematic_cell}")
    return "\n".join(lines) + "\n", sum(value for _, _, value in capacitors)


def _internal(net):
    return "w_" + re.sub(r"[^a-zA-Z0-9_]", "_", net)


def main(argv):
    if len(argv) != 3:
        print("usage: extracted.py RAW SCHEMATIC OUT", file=sys.stderr)
        return 2
    raw, schematic, out = (Path(path) for path in argv)
    try:
        text, total = reduce(raw.read_text(), schematic.read_text())
    except (OSError, ExtractionError, KeyError) as error:
        print(f"extracted.py: {raw}: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    print(f"extracted.py: {out}, {text.count(chr(10)) - 2} cards, {total * 1e15:.0f} fF of wiring")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
