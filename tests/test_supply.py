from pathlib import Path

import pytest

from bandpass import ngspice
from bandpass.benches import supply
from bandpass.fixture import fixture

CASES = Path(__file__).parent / "cases"
# ngspice on a stand-in: 2 V of AC on vdd, bp a tenth of it through a divider, vref an RC low-pass
# with its corner at 1 MHz, vtail -0.5 vdd and vcasn 3 vdd from controlled sources, vcasp an RC
# low-pass with its corner at 100 MHz
SWEEP = CASES / "supply_ac.txt"


def test_transfer_at_1mhz():
    found = supply.transfer_db(SWEEP, [supply.OUTPUT, *supply.BIAS], 1e6)
    assert found["v(bp)"] == pytest.approx(-20.0, abs=1e-4)
    assert found["v(xdut.vref)"] == pytest.approx(-3.0103, abs=1e-4)
    assert found["v(xdut.vtail)"] == pytest.approx(-6.0206, abs=1e-4)
    assert found["v(xdut.vcasn)"] == pytest.approx(9.5424, abs=1e-4)
    assert found["v(xdut.vcasp)"] == pytest.approx(-0.00043, abs=1e-4)


def test_transfer_at_100khz():
    found = supply.transfer_db(SWEEP, ["v(xdut.vref)", "v(bp)"], 100e3)
    assert found["v(xdut.vref)"] == pytest.approx(-0.0432, abs=1e-4)
    assert found["v(bp)"] == pytest.approx(-20.0, abs=1e-4)


def test_transfer_off_the_sweep_fails():
    with pytest.raises(supply.TransferError, match="not one"):
        supply.transfer_db(SWEEP, ["v(bp)"], 150e3)


def test_missing_or_garbled_sweep_fails(tmp_path):
    with pytest.raises(ngspice.DataError):
        supply.transfer_db(tmp_path / "none.txt", ["v(bp)"], 1e6)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(SWEEP.read_text().replace("1.00000000e+00 -1.00000000e+00", "1.00000000e+00 -1.0000x000e+00"))
    with pytest.raises(ngspice.DataError):
        supply.transfer_db(garbled, ["v(bp)"], 1e6)
    with pytest.raises(ngspice.DataError, match="v\\(xdut.vbias\\)"):
        supply.transfer_db(SWEEP, ["v(xdut.vbias)"], 1e6)


def _table(path, names, rows):
    path.write_text("".join(f" {name:<15}" for name in names) + "\n"
                    + "".join("".join(f" {value: .8e}" for value in row) + "\n" for row in rows))
    return path


def test_real_columns_fail(tmp_path):
    path = _table(tmp_path / "real.txt", ["frequency", "v(bp)", "v(vdd)"], [[1e6, 0.2, 1.0]])
    with pytest.raises(supply.TransferError, match="real"):
        supply.transfer_db(path, ["v(bp)"], 1e6)


def test_quiet_supply_fails(tmp_path):
    path = _table(tmp_path / "quiet.txt", ["frequency", "v(bp)", "v(bp)", "v(vdd)", "v(vdd)"],
                  [[1e6, 0.2, 0.0, 0.0, 0.0]])
    with pytest.raises(supply.TransferError, match="no AC on vdd"):
        supply.transfer_db(path, ["v(bp)"], 1e6)


# fixture

@pytest.mark.parametrize("name, options", [
    ("ac_5u_code0", {}),
    ("dc_0_code7", {"idc": "0", "iac": None, "code": 7}),
    ("tran_code12", {"tran": "sin(5u 10u 1e+06)", "code": 12}),
    ("no_params_code7", {"idc": "5u", "iac": 1, "code_params": False, "code": 7}),
])
def test_fixture_without_supply_ac_is_unchanged(name, options):
    assert fixture(**options) == (CASES / "fixture" / f"{name}.spice").read_text()


def _elements(text):
    return [line.split() for line in text.splitlines() if line and line[0] not in "*."]


def test_supply_deck_puts_ac_on_vdd_alone():
    elements = _elements(supply.circuit("5u", 7))
    on_vdd = [words[0] for words in elements if "vdd" in (word.lower() for word in words[1:])]
    assert on_vdd == ["Xdut", "Vdd"]
    with_ac = [words[0] for words in elements if "ac" in (word.lower() for word in words)]
    assert with_ac == ["Vdd"]
    assert ["Vdd", "vdd", "0", "dc", "{vdd}", "ac", "1"] in elements
    assert ["Vpd", "vpd", "0", "{vdd}"] in elements
    for name in ("Ipd", "Cpd", "Rpd"):
        assert [words[1:3] for words in elements if words[0] == name] == [["vpd", "bp"]]
