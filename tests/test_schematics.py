import importlib.util
import re
from pathlib import Path

import pytest

FOLDER = Path(__file__).resolve().parents[1] / "xschem"
spec = importlib.util.spec_from_file_location("draw", FOLDER / "draw.py")
draw = importlib.util.module_from_spec(spec)
spec.loader.exec_module(draw)


def test_committed_schematics_match_their_tables():
    drawn = draw.drawings(FOLDER)
    assert drawn
    for name, text in drawn.items():
        assert (FOLDER / name).read_text() == text, f"{name} is stale: run make schematics"


def test_table_with_wrong_pin_count_raises(tmp_path):
    (tmp_path / "bad.cir").write_text(".subckt bad a b\nXM1 a b sg13_hv_nmos w=1u l=1u\n.ends\n")
    with pytest.raises(draw.TableError):
        draw.drawings(tmp_path)


def test_table_with_plain_element_raises(tmp_path):
    (tmp_path / "bad.cir").write_text(".subckt bad a b\nR1 a b 1k\n.ends\n")
    with pytest.raises(draw.TableError):
        draw.drawings(tmp_path)


# netlists of the hand-drawn cells against their recorded devices
ROOT = FOLDER.parent
CASES = ROOT / "tests" / "cases" / "schematics"
DRAWN = ["ota_gyrator", "ota_resistor", "ota_replica", "bias_trim"]


def device_lines(text):
    return sorted(line.strip() for line in text.splitlines()
                  if line.strip() and not line.startswith(("*", ".")))


def recorded(cell):
    lines = (CASES / f"{cell}.devices").read_text().splitlines()
    assert lines[0].startswith("# generated from build/"), f"{cell}.devices has no source line"
    return sorted(lines[1:])


def symbol_ports(cell):
    return re.findall(r"^B 5 .*\{name=(\S+) dir=", (FOLDER / f"{cell}.sym").read_text(), re.M)


@pytest.mark.parametrize("cell", DRAWN)
def test_netlist_has_the_recorded_devices(cell):
    netlist = ROOT / "build" / f"{cell}.spice"
    assert netlist.is_file(), f"{netlist} is missing: run make netlists"
    text = netlist.read_text()
    assert device_lines(text) == recorded(cell)
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == symbol_ports(cell)


def test_device_lines_see_a_changed_width():
    lines = recorded("bias_trim")
    changed = [line.replace("w=1u l=250u", "w=2u l=250u") if line.startswith("Xrz ") else line for line in lines]
    assert device_lines("\n".join(changed)) != lines


def rppd_ohms(w, l):
    # the kit's rppd value with b=0 and m=1, w and l in metres
    return 70.0e-6 / w + 260.0 * l / (w + 6.0e-9)


def si(value):
    scale = {"k": 1e3, "u": 1e-6}
    return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)


@pytest.mark.parametrize("cell", DRAWN)
def test_shown_resistor_values_follow_the_kit(cell):
    found = 0
    for attributes in re.findall(r"^C \{sg13g2_pr/rppd\.sym\} .*\{(.*)\}$", (FOLDER / f"{cell}.sch").read_text(), re.M):
        fields = dict(item.split("=", 1) for item in attributes.split())
        expected = rppd_ohms(si(fields["w"]), si(fields["l"]))
        assert abs(si(fields["value"]) - expected) < 0.01 * expected, f"{fields['name']}: {fields['value']}"
        found += 1
    assert found
