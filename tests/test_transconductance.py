from pathlib import Path

import numpy as np
import pytest

from bandpass import ngspice
from bandpass.benches import transconductance
from bandpass.benches.common import Corner

CASES = Path(__file__).parent / "cases"


def case(name):
    data = ngspice.read_wrdata(CASES / name, ["y"])
    return data["scale"], data["y"]


def test_gm_and_phase_at_the_tone():
    gm, phase = transconductance.gm_phase(*case("transconductance_ac.txt"))
    assert gm == pytest.approx(200.0, rel=1e-6)
    assert phase == pytest.approx(-0.5, abs=1e-4)


def test_gm_picks_the_tone_from_a_sweep():
    frequency = np.array([1e5, 1e6, 1e7])
    current = np.array([1e-6 + 0j, 60e-6 - 1e-6j, 2e-6 + 0j])
    gm, _ = transconductance.gm_phase(frequency, current)
    assert gm == pytest.approx(abs(60e-6 - 1e-6j) * 1e6)


def test_antiphase_output_fails():
    with pytest.raises(transconductance.GmError, match="antiphase"):
        transconductance.gm_phase(*case("transconductance_antiphase.txt"))


def test_sweep_without_the_tone_fails():
    with pytest.raises(transconductance.GmError, match="not one"):
        transconductance.gm_phase(*case("transconductance_off_tone.txt"))


@pytest.mark.parametrize("frequency, current", [
    ([1e6], [200e-6]),
    ([1e6], [complex("nan")]),
    ([1e6], [0j]),
    ([1e6, 2e6], [200e-6 + 0j]),
    ([], []),
])
def test_bad_current_fails(frequency, current):
    with pytest.raises(transconductance.GmError):
        transconductance.gm_phase(frequency, current)


def test_truncated_file_fails():
    with pytest.raises(ngspice.DataError):
        case("transconductance_truncated.txt")


@pytest.mark.parametrize("cell, other", [("ota_gyrator", "ota_resistor"), ("ota_resistor", "ota_gyrator")])
def test_deck_uses_the_soft_sink_and_the_other_schematic(tmp_path, cell, other):
    netlist = tmp_path / "dut.spice"
    netlist.write_text(f".subckt {cell} inp inn out vtail vcasn vcasp vdd vss\n.ends\n")
    where = Corner(name="tt", directory=tmp_path, header=tmp_path / "header.spice", netlist=netlist,
                   vdd=3.3, temp=27.0)
    text = transconductance.deck(where, cell)
    assert transconductance.IDEAL_REFERENCE not in text
    assert "Biref iref vss I = " in text
    assert "Vt0 t0 0 3.3\nVt1 t1 0 3.3\nVt2 t2 0 3.3\nVt3 t3 0 0" in text
    includes = (tmp_path / f"{cell}_cells.spice").read_text()
    assert str(netlist) in includes
    assert f"build/{other}.spice" in includes
    assert f"build/{cell}.spice" not in includes
