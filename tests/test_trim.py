import math
import re
from pathlib import Path

import pytest

from bandpass import fixture, ngspice, trim
from bandpass.measure import MeasureError

CASES = Path(__file__).parent / "cases"
STANDIN = CASES / "trim_standin.sp"
CORNER = CASES / "trim_corner.sp"
STANDIN_G = 180e-6
STANDIN_C = 32.8e-12


def standin_f0(code):
    return STANDIN_G * (1 + 0.02 * code) / (2 * math.pi * STANDIN_C)


# pick

def test_pick_nearest():
    assert trim.pick([0, 1, 2, 3], [0.90e6, 0.97e6, 1.02e6, 1.08e6]) == 2
    assert trim.pick([0, 1, 2, 3], [0.90e6, 0.99e6, 1.02e6, 1.08e6]) == 1


def test_pick_tie_goes_to_lower_code():
    assert trim.pick([3, 5], [0.99e6, 1.01e6]) == 3
    assert trim.pick([5, 3], [0.99e6, 1.01e6]) == 3
    assert trim.pick([3, 5], [1.01e6, 0.99e6]) == 3


def test_pick_unsorted_and_non_monotonic():
    codes = [9, 2, 14, 0, 7]
    f0s = [1.05e6, 0.93e6, 1.003e6, 0.88e6, 0.996e6]
    assert trim.pick(codes, f0s) == 14
    assert trim.pick(codes, f0s, target=0.9e6) == 0
    assert trim.pick(list(reversed(codes)), list(reversed(f0s))) == 14


@pytest.mark.parametrize("codes, f0s", [
    ([], []),
    ([0, 1], [1e6]),
    ([0, 0], [1e6, 1.1e6]),
    ([0, 1.5], [1e6, 1.1e6]),
    ([0, 1], [1e6, float("nan")]),
    ([0, 1], [1e6, -1e6]),
])
def test_pick_bad_input_raises(codes, f0s):
    with pytest.raises(ValueError):
        trim.pick(codes, f0s)


# corner header

def test_search_header_forces_conditions():
    text = "* corner\n.temp 125\n.param vdd=3.0 other=2\n.param vddx=1 vdd = {3.6}\n"
    forced = trim.search_header(text)
    assert re.findall(r"^\.temp.*$", forced, re.MULTILINE) == [".temp 27"]
    assert ".param vdd=3.3 other=2" in forced
    assert ".param vddx=1 vdd = 3.3" in forced


def test_search_header_adds_missing_conditions():
    forced = trim.search_header("* corner\n.param other=2")
    assert ".temp 27\n" in forced and ".param vdd=3.3\n" in forced


def test_search_header_makes_includes_absolute():
    forced = trim.search_header(CORNER.read_text(), CASES)
    assert f".include {(CASES / 'trim_corner.inc').resolve()}" in forced


# fixture

def test_fixture_sources():
    text = fixture.fixture(code=10)
    assert "Ipd vdd bp dc 5u ac 1" in text
    assert "Vdd vdd 0 {vdd}" in text and "Vss vss 0 0" in text
    assert "Biref iref vss I = 10e-6*0.5*(1+tanh((v(iref,vss)-0.15)/0.05))" in text
    assert "Cload bp vss 1p" in text
    bits = re.findall(r"^\.param code_bit(\d)=(\d)$", text, re.MULTILINE)
    assert bits == [("0", "0"), ("1", "1"), ("2", "0"), ("3", "1")]
    for bit in range(4):
        assert f"Rtrim{bit} trim{bit}_drive trim{bit} 1k" in text


def test_fixture_variants():
    text = fixture.fixture(idc=2e-6, iac=None, code_params=False)
    assert "Ipd vdd bp dc 2e-06\n" in text
    assert ".param" not in text
    text = fixture.fixture(tran="dc 5u sin(5u 1u 1meg)")
    assert "Ipd vdd bp dc 5u sin(5u 1u 1meg)\n" in text
    for code in (-1, 16, 2.0, True):
        with pytest.raises(ValueError):
            fixture.fixture(code=code)


def test_fixture_current_directions(tmp_path):
    # A resistive stand-in shows the photocurrent flowing into bp and the
    # reference current drawn out of iref.
    deck = "\n".join([
        "* fixture directions",
        ".param vdd=3.3",
        ".subckt bandpass vdd vss bp iref trim0 trim1 trim2 trim3",
        "Rbp bp vss 100k",
        "Riref vdd iref 100k",
        "Rt0 trim0 vss 1g", "Rt1 trim1 vss 1g", "Rt2 trim2 vss 1g", "Rt3 trim3 vss 1g",
        ".ends",
        trim.DUT,
        fixture.fixture(code=5),
        ".control",
        "set num_threads=1",
        "op",
        "print v(bp) v(iref) v(trim0) v(trim1) v(trim2)",
        ".endc",
        ".end",
    ])
    log = ngspice.run(deck, tmp_path)
    figures = ngspice.read_figures(log, ["v(bp)", "v(iref)", "v(trim0)", "v(trim1)", "v(trim2)"])
    assert figures["v(bp)"] == pytest.approx((5e-6 + 3.3 / 100e6) / (1 / 100e3 + 1 / 100e6), rel=1e-3)
    assert figures["v(iref)"] == pytest.approx((3.3 / 100e3 - 10e-6) / (1 / 100e3 + 1 / 10e6), rel=1e-3)
    assert figures["v(trim0)"] == pytest.approx(3.3, rel=1e-3)
    assert figures["v(trim1)"] == pytest.approx(0.0, abs=1e-3)
    assert figures["v(trim2)"] == pytest.approx(3.3, rel=1e-3)


# search on the passive stand-in

def test_search_deck_uses_alter():
    deck = trim.search_deck(CORNER, STANDIN, fixture.fixture(), seed=3)
    control = deck.split(".control", 1)[1]
    assert "alterparam" not in control and "reset" not in control
    assert control.count("ac dec 200 300k 3meg") == 16
    assert "alter vtrim3 dc=3.3" in control
    assert ".option seed=3" in deck


def test_search_deck_needs_trim_sources():
    with pytest.raises(ValueError):
        trim.search_deck(CORNER, STANDIN, "Vdd vdd 0 {vdd}\n")


def test_search_picks_nearest_code(tmp_path):
    code, table = trim.search(CORNER, STANDIN, tmp_path, fixture.fixture())
    assert [entry[0] for entry in table] == list(range(16))
    for entry_code, f0 in table:
        assert f0 == pytest.approx(standin_f0(entry_code), rel=2e-3)
    assert code == 7

    code, _ = trim.search(CORNER, STANDIN, tmp_path, fixture.fixture(), target=0.95e6)
    assert code == 4


def test_search_raises_when_a_peak_leaves_the_sweep(tmp_path):
    header = tmp_path / "fast_corner.sp"
    header.write_text(".temp 27\n.param vdd=3.3\n.param standin_g=520u\n")
    with pytest.raises(MeasureError) as failure:
        trim.search(header, STANDIN, tmp_path / "run", fixture.fixture())
    assert any("trim code" in note for note in failure.value.__notes__)


def test_search_raises_on_a_broken_netlist(tmp_path):
    netlist = tmp_path / "broken.sp"
    netlist.write_text(".subckt bandpass vdd vss bp iref trim0 trim1 trim2 trim3\n"
                       "Xbad bp vss nosuchsub\n.ends\n")
    with pytest.raises(ngspice.SimulationError):
        trim.search(CORNER, netlist, tmp_path / "run", fixture.fixture())


def test_start_point_deck_sets_the_pins_of_its_code():
    deck = trim.point_deck(CORNER, STANDIN, fixture.fixture(), 6)
    control = deck.split(".control", 1)[1]
    assert "alter vtrim0 dc=0" in control and "alter vtrim1 dc=3.3" in control
    assert "alter vtrim2 dc=3.3" in control and "alter vtrim3 dc=0" in control
    assert "op" in control.split() and "ac" not in control.split()


def test_start_point_is_the_operating_point_at_code_7(tmp_path):
    start = trim.start_point(CORNER, STANDIN, tmp_path, fixture.fixture())
    assert ".nodeset v(bp)=" in start
    assert "alter vtrim3 dc=0" in (tmp_path / "trim_point.sp").read_text()


def test_search_starts_every_code_from_the_point(tmp_path):
    deck = trim.search_deck(CORNER, STANDIN, fixture.fixture(), start=".nodeset v(bp)=1.5\n")
    assert deck.split(".control", 1)[0].rstrip().endswith(".nodeset v(bp)=1.5")
