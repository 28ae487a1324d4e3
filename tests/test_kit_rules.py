import importlib.util
import json
import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest


SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "kit_rules.py"
_spec = importlib.util.spec_from_file_location("kit_rules", SCRIPT)
kit_rules = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(kit_rules)

LAYERS = kit_rules.kit_layers()
RULES = {rule.name: rule for rule in kit_rules.SPACING_RULES}
NANOMETRE = 1e-3


def write_gds(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, boxes in shapes:
        index = layout.layer(*LAYERS[name])
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def results(path):
    name, found = kit_rules.check_file(path, LAYERS)
    assert name == "top"
    return {result.rule: result for result in found}


def tie(x, y):
    """Contacted P+ Activ, 1 um square, lower left corner at (x, y)."""
    return [("Activ", [(x, y, x + 1, y + 1)]),
            ("pSD", [(x - 0.1, y - 0.1, x + 1.1, y + 1.1)]),
            ("Cont", [(x + 0.42, y + 0.42, x + 0.58, y + 0.58)])]


# kit facts

def test_layers_come_from_the_kit_map():
    assert LAYERS["Activ"] == (1, 0)
    assert LAYERS["pSD"] == (14, 0)
    assert LAYERS["nSD.block"] == (7, 21)
    assert LAYERS["NWell"] == (31, 0)
    assert LAYERS["Metal1"] == (8, 0)
    assert LAYERS["Metal5"] == (67, 0)
    assert LAYERS["TopMetal2"] == (134, 0)


def test_rule_values_agree_with_the_kit_deck():
    table = kit_rules.LAYER_PROPERTIES.parent / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    values = json.loads(table.read_text())

    def find(key):
        stack = [values]
        while stack:
            item = stack.pop()
            if isinstance(item, dict):
                if key in item:
                    return item[key]
                stack.extend(item.values())
        raise KeyError(key)

    assert find("LU_b") == kit_rules.LATCHUP_DISTANCE
    for name, prefix in [("M1.e", "M1_e"), ("M3.e", "Mn_e"), ("M1.f", "M1_f"), ("M5.f", "Mn_f"),
                         ("TM2.bR", "TM2_bR")]:
        rule = RULES[name]
        assert (find(prefix), find(prefix + "_w"), find(prefix + "_cr")) == (rule.space, rule.width, rule.run)


def test_missing_layer_properties_fail(tmp_path):
    with pytest.raises(kit_rules.KitRuleError):
        kit_rules.kit_layers(tmp_path / "nokit.lyp")


# LU.b

def test_latchup_passes_within_20_um(tmp_path):
    path = write_gds(tmp_path / "near.gds", [("Activ", [(0, 0, 2, 1)]), *tie(12, 0)])
    result = results(path)["LU.b"]
    assert result.status == "pass"
    assert result.worst == pytest.approx(12.0, abs=NANOMETRE)


def test_latchup_fails_25_um_away(tmp_path):
    path = write_gds(tmp_path / "far.gds", [("Activ", [(0, 0, 2, 1)]), *tie(27, 0)])
    result = results(path)["LU.b"]
    assert result.status == "fail"
    assert result.worst == pytest.approx(27.0, abs=NANOMETRE)
    assert result.places[0].startswith("(0.000, ")


def test_latchup_judges_every_part_of_a_large_area(tmp_path):
    path = write_gds(tmp_path / "long.gds", [("Activ", [(0, 0, 30, 1)]), *tie(-3, 0)])
    result = results(path)["LU.b"]
    assert result.status == "fail"
    assert result.worst == pytest.approx(32.0, abs=NANOMETRE)
    assert result.places[0].startswith("(30.000, ")


def test_latchup_finds_the_point_between_two_ties(tmp_path):
    # ties 42 um apart leave 21 um in the middle of the strip
    path = write_gds(tmp_path / "middle.gds", [("Activ", [(0, 0, 40, 1)]), *tie(-2, 0), *tie(41, 0)])
    result = results(path)["LU.b"]
    assert result.status == "fail"
    assert result.worst == pytest.approx(21.0, abs=NANOMETRE)
    assert result.places[0].startswith("(20.000, ")


@pytest.mark.parametrize("order", [1, -1])
def test_latchup_worst_of_two_areas_in_both_orders(tmp_path, order):
    areas = [(-9, 0, -8, 1), (16, 0, 17, 1)][::order]
    path = write_gds(tmp_path / "two.gds", [("Activ", areas), *tie(0, 0)])
    result = results(path)["LU.b"]
    assert result.status == "pass"
    assert result.worst == pytest.approx(16.0, abs=NANOMETRE)


def test_latchup_ignores_an_uncontacted_tie(tmp_path):
    shapes = [("Activ", [(0, 0, 2, 1)]), *tie(12, 0)[:2]]
    result = results(write_gds(tmp_path / "bare.gds", shapes))["LU.b"]
    assert result.status == "fail"
    assert result.worst == math.inf


def test_latchup_ignores_n_plus_in_nwell(tmp_path):
    shapes = [("Activ", [(0, 0, 2, 2)]), ("NWell", [(-1, -1, 3, 3)]), *tie(40, 0)]
    result = results(write_gds(tmp_path / "ntap.gds", shapes))["LU.b"]
    assert result.status == "nothing to judge"
    assert "N+" in result.reason


def test_latchup_cell_limit_fails(tmp_path):
    n_plus = db.Region(db.Box(0, 0, 40000, 2000))
    ties = db.Region([db.Box(-2000, 0, -1000, 2000), db.Box(41333, 0, 42000, 2000)])
    with pytest.raises(kit_rules.KitRuleError):
        kit_rules.farthest_points(n_plus, ties, 20000, cell_limit=2)


def test_latchup_left_unresolved_is_an_error(tmp_path, monkeypatch, capsys):
    path = write_gds(tmp_path / "middle.gds", [("Activ", [(0, 0, 40, 1)]), *tie(-2, 0), *tie(41, 0)])
    monkeypatch.setattr(kit_rules, "LATCHUP_CELL_LIMIT", 2)
    assert kit_rules.main([str(path)]) == 2
    assert "LU.b    ERROR, not evaluated" in capsys.readouterr().out


# wide-metal spacing

def wide_pair(rule, gap, wide_on_left=True, wide_first=True):
    """A line just over the rule's width and run, and a narrow neighbour at gap."""
    width = rule.width + 0.1
    length = rule.run + 1
    neighbour_width = min(rule.width, 2.0)
    if wide_on_left:
        wide = (0, 0, width, length)
        neighbour = (width + gap, 0, width + gap + neighbour_width, length)
    else:
        neighbour = (0, 0, neighbour_width, length)
        wide = (neighbour_width + gap, 0, neighbour_width + gap + width, length)
    boxes = [wide, neighbour] if wide_first else [neighbour, wide]
    return [(rule.layer, boxes)]


FAILING_GAP = {"e": 0.2, "f": 0.5, "bR": 4.0}


@pytest.mark.parametrize("name", RULES)
@pytest.mark.parametrize("wide_on_left", [True, False])
@pytest.mark.parametrize("wide_first", [True, False])
def test_spacing_fails_below_the_limit(tmp_path, name, wide_on_left, wide_first):
    rule = RULES[name]
    gap = FAILING_GAP[name.split(".")[1]]
    path = write_gds(tmp_path / "close.gds", wide_pair(rule, gap, wide_on_left, wide_first))
    result = results(path)[name]
    assert result.status == "fail"
    assert result.worst == pytest.approx(gap, abs=NANOMETRE)
    assert f"space {gap:.3f} um" in result.places[0]


@pytest.mark.parametrize("name", RULES)
def test_spacing_passes_at_the_limit(tmp_path, name):
    rule = RULES[name]
    result = results(write_gds(tmp_path / "legal.gds", wide_pair(rule, rule.space)))[name]
    assert result.status == "pass"
    assert result.worst == pytest.approx(rule.space, abs=NANOMETRE)


@pytest.mark.parametrize("order", [1, -1])
def test_spacing_picks_the_smaller_of_two_spaces(tmp_path, order):
    boxes = [(0, 0, 1, 5), (-0.41, 0, -0.21, 5), (1.20, 0, 1.40, 5)][::order]
    result = results(write_gds(tmp_path / "both.gds", [("Metal1", boxes)]))["M1.e"]
    assert result.status == "fail"
    assert result.worst == pytest.approx(0.20, abs=NANOMETRE)
    assert len(result.places) == 2


@pytest.mark.parametrize("run", [0.99, 1.0])
def test_spacing_ignores_a_run_not_above_the_threshold(tmp_path, run):
    boxes = [(0, 0, 1, 5), (1.2, 0, 1.4, run)]
    result = results(write_gds(tmp_path / "short.gds", [("Metal1", boxes)]))["M1.e"]
    assert result.status == "pass"
    assert result.worst is None


def test_spacing_judges_a_run_just_above_the_threshold(tmp_path):
    boxes = [(0, 0, 1, 5), (1.2, 0, 1.4, 1.001)]
    result = results(write_gds(tmp_path / "run.gds", [("Metal1", boxes)]))["M1.e"]
    assert result.status == "fail"


@pytest.mark.parametrize("width, status", [(0.3, "nothing to judge"), (0.301, "fail")])
def test_spacing_wide_means_wider_than_the_threshold(tmp_path, width, status):
    boxes = [(0, 0, width, 5), (width + 0.2, 0, width + 0.4, 5)]
    result = results(write_gds(tmp_path / "width.gds", [("Metal1", boxes)]))["M1.e"]
    assert result.status == status


def test_spacing_counts_the_run_along_the_wide_part_only(tmp_path):
    # the neighbour runs 5 um along the polygon but only 0.9 um along its wide pad
    boxes = [(0, 0, 0.9, 0.5), (0.9, 0, 5, 0.2), (0, -0.4, 5, -0.2)]
    result = results(write_gds(tmp_path / "pad.gds", [("Metal1", boxes)]))["M1.e"]
    assert result.status == "pass"
    boxes[0] = (0, 0, 1.1, 0.5)
    result = results(write_gds(tmp_path / "longer_pad.gds", [("Metal1", boxes)]))["M1.e"]
    assert result.status == "fail"
    assert result.worst == pytest.approx(0.2, abs=NANOMETRE)


def test_spacing_judges_a_notch_beside_a_wide_line(tmp_path):
    boxes = [(0, 0, 1, 5), (0, 5, 1.4, 5.2), (1.2, 0, 1.4, 5.2)]
    result = results(write_gds(tmp_path / "notch.gds", [("Metal1", boxes)]))["M1.e"]
    assert result.status == "fail"
    assert result.worst == pytest.approx(0.2, abs=NANOMETRE)


def test_layer_without_shapes_has_nothing_to_judge(tmp_path):
    path = write_gds(tmp_path / "metal1.gds", wide_pair(RULES["M1.e"], 0.3))
    found = results(path)
    assert found["TM2.bR"].status == "nothing to judge"
    assert "no TopMetal2 shapes" in found["TM2.bR"].reason
    assert found["LU.b"].status == "nothing to judge"
    assert found["M1.f"].status == "nothing to judge"
    assert "wider than 10 um" in found["M1.f"].reason


# unreadable input

def test_missing_file_fails(tmp_path):
    with pytest.raises(kit_rules.KitRuleError, match="no such file"):
        kit_rules.check_file(tmp_path / "absent.gds", LAYERS)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    with pytest.raises(kit_rules.KitRuleError):
        kit_rules.check_file(path, LAYERS)


def test_truncated_file_fails(tmp_path):
    path = write_gds(tmp_path / "whole.gds", wide_pair(RULES["M1.e"], 0.3))
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(kit_rules.KitRuleError):
        kit_rules.check_file(path, LAYERS)


def test_empty_file_and_no_top_cell_fail(tmp_path):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    with pytest.raises(kit_rules.KitRuleError, match="empty"):
        kit_rules.check_file(empty, LAYERS)
    layout = db.Layout()
    layout.write(str(tmp_path / "no_cell.gds"))
    with pytest.raises(kit_rules.KitRuleError, match="no top cell"):
        kit_rules.check_file(tmp_path / "no_cell.gds", LAYERS)


# command line

def test_command_line_exit_codes(tmp_path):
    legal = write_gds(tmp_path / "legal.gds", wide_pair(RULES["M1.e"], 0.22))
    close = write_gds(tmp_path / "close.gds", wide_pair(RULES["M1.e"], 0.20))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"garbled" * 50)

    def run(*paths):
        return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                              capture_output=True, text=True, timeout=300)

    passed = run(legal)
    assert passed.returncode == 0, passed.stdout + passed.stderr
    assert "M1.e    PASS smallest space 0.220 um, limit 0.220 um" in passed.stdout
    assert "TM2.bR  nothing to judge: no TopMetal2 shapes" in passed.stdout

    failed = run(legal, close)
    assert failed.returncode == 1
    assert "violation at (0.400, 0.000; 0.600, 2.000) um, space 0.200 um" in failed.stdout

    assert run(legal, garbled).returncode == 2
    assert run(tmp_path / "absent.gds").returncode == 2
    assert run().returncode == 2
