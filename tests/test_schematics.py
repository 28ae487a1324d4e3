import importlib.util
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
