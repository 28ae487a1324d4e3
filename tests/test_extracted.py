import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "extracted"
spec = importlib.util.spec_from_file_location("extracted", ROOT / "layout" / "extracted.py")
extracted = importlib.util.module_from_spec(spec)
spec.loader.exec_module(extracted)

RAW = (CASES / "pair_raw.spice").read_text()
SCHEMATIC = (CASES / "pair_schematic.spice").read_text()


def cards(text, prefix):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith(prefix)}


def test_fingers_merge_with_schematic_names_and_orientation():
    text, total = extracted.reduce(RAW, SCHEMATIC)
    devices = cards(text, "X")
    assert ".subckt pair inp out vdd vss" in text
    # two fingers, one of them drawn source-first: areas follow the nets, not the card order
    assert devices["XM1"] == ("XM1 vdd inp s vss sg13_hv_nmos w=2e-06 l=1e-06 ng=2 "
                              "ad=5e-13 as=2e-13 pd=3e-06 ps=1.33333e-06 pre_layout=0")
    assert devices["XT"].startswith("XT s bias vss vss sg13_hv_nmos w=4e-06 l=2e-06 ng=2 ")
    assert "as=6e-13" in devices["XT"] and "ps=4e-06" in devices["XT"]
    assert devices["XR"] == "XR vdd out vss rppd w=1e-06 l=1e-05 b=0 m=1"
    assert set(devices) == {"XM1", "XT", "XR", "XM2", "XB"}
    assert total == pytest.approx(4.75e-15, rel=1e-9, abs=0)


def test_each_net_shares_its_diffusion_out_by_width():
    # s has 0.6 um2 and 4 um of junction over 6 um of width: 2 um of it in XM1, 4 um in XT
    devices = cards(extracted.reduce(RAW, SCHEMATIC)[0], "X")
    assert "ad=4e-13" in devices["XT"] and "pd=2.66667e-06" in devices["XT"]


def test_a_pmos_drain_gets_its_share_of_a_diffusion_booked_on_an_nmos():
    raw = (CASES / "inverter_raw.spice").read_text()
    schematic = (CASES / "inverter_schematic.spice").read_text()
    devices = cards(extracted.reduce(raw, schematic)[0], "X")
    assert "ad=3e-13 as=3e-13 pd=2e-06 ps=3e-06" in devices["XN"]
    assert "ad=6e-13 as=6e-13 pd=4e-06 ps=4e-06" in devices["XP"]


def test_a_net_with_no_diffusion_is_not_left_to_the_model():
    raw = RAW.replace("ad=0.5p pd=3u as=0.2p", "ad=0 pd=0 as=0.2p")
    raw = raw.replace("ad=0.3p pd=2u as=0.1p ps=1u", "ad=0.3p pd=2u as=0 ps=0")
    devices = cards(extracted.reduce(raw, SCHEMATIC)[0], "X")
    assert "as=1e-24" in devices["XM1"] and "ps=1e-12" in devices["XM1"]
    assert "ad=1e-24" in devices["XT"] and "pd=1e-12" in devices["XT"]


def test_wiring_is_summed_per_net_pair_and_floating_nets_are_tied():
    capacitors = {tuple(line.split()[1:3]): float(line.split()[3])
                  for line in extracted.reduce(RAW, SCHEMATIC)[0].splitlines() if line.startswith("Cw")}
    assert capacitors[("s", "vss")] == pytest.approx(3e-15, rel=1e-9, abs=0)
    assert capacitors[("out", "s")] == pytest.approx(0.5e-15, rel=1e-9, abs=0)
    assert capacitors[("vss", "w_r_1_head")] == pytest.approx(0.25e-15, rel=1e-9, abs=0)
    assert "Rfloat0 w_r_1_head vss 1e15" in extracted.reduce(RAW, SCHEMATIC)[0]


def test_card_order_does_not_matter():
    lines = RAW.splitlines()
    body = [line for line in lines if line.startswith(("X", "C"))]
    head = [line for line in lines if not line.startswith(("X", "C", ".ends"))]
    reordered = "\n".join(head + list(reversed(body)) + [".ends"]) + "\n"
    assert cards(extracted.reduce(reordered, SCHEMATIC)[0], "X") == cards(extracted.reduce(RAW, SCHEMATIC)[0], "X")


def test_a_device_missing_from_the_layout_fails():
    raw = "\n".join(line for line in RAW.splitlines() if not line.startswith("X5 ")) + "\n"
    with pytest.raises(extracted.ExtractionError, match="XB"):
        extracted.reduce(raw, SCHEMATIC)


def test_a_finger_of_the_wrong_width_fails():
    raw = RAW.replace("X4 out a_1/D vss vss sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u",
                      "X4 out a_1/D vss vss sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2u")
    with pytest.raises(extracted.ExtractionError):
        extracted.reduce(raw, SCHEMATIC)


def test_an_extra_layout_device_fails():
    raw = RAW.replace(".ends", "X9 out inp vss vss sg13_hv_nmos w=3u l=3u\n.ends")
    with pytest.raises(extracted.ExtractionError, match="match nothing"):
        extracted.reduce(raw, SCHEMATIC)


@pytest.mark.parametrize("raw", [
    "",
    "* no subcircuit here\nX0 a b c d sg13_hv_nmos w=1u l=1u\n",
    RAW.replace("C2 out vss 1f", "C2 out vss one"),
    RAW.replace("C2 out vss 1f", "C2 out"),
    RAW.replace(".subckt pair", ".subckt other"),
    RAW.replace("sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=2u", "sg13_lv_nmos w=1u l=2u"),
])
def test_garbled_or_foreign_netlists_fail(raw):
    with pytest.raises(extracted.ExtractionError):
        extracted.reduce(raw, SCHEMATIC)


def test_command_line_exit_codes(tmp_path):
    (tmp_path / "raw.spice").write_text(RAW)
    (tmp_path / "bad.spice").write_text(RAW.replace("C2 out vss 1f", "C2 out vss one"))
    out = tmp_path / "out.spice"
    assert extracted.main([str(tmp_path / "raw.spice"), str(CASES / "pair_schematic.spice"), str(out)]) == 0
    assert out.read_text().startswith("* pair: Magic extraction")
    assert extracted.main([str(tmp_path / "bad.spice"), str(CASES / "pair_schematic.spice"), str(out)]) == 1
    assert extracted.main([str(tmp_path / "none.spice"), str(CASES / "pair_schematic.spice"), str(out)]) == 1
    assert extracted.main([str(tmp_path / "raw.spice")]) == 2
