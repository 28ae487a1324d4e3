import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bandpass import model, ngspice
from bandpass.benches import model as bench

ROOT = Path(__file__).resolve().parents[1]


def approx(expected, rel):
    # pytest's default absolute tolerance of 1e-12 would pass any femtofarad or noise figure
    return pytest.approx(expected, rel=rel, abs=0)


# odd polynomial fit

def test_odd_fit_recovers_offset_linear_and_cubic_terms():
    voltage = np.linspace(-0.2, 0.2, 81)
    current = -40e-9 + 203e-6 * voltage - 67e-6 * voltage ** 3
    offset, (linear, cubic) = model.odd_fit(voltage, current)
    assert offset == approx(-40e-9, rel=1e-9)
    assert linear == approx(203e-6, rel=1e-9)
    assert cubic == approx(-67e-6, rel=1e-9)


def test_odd_fit_ignores_an_even_term():
    voltage = np.linspace(-0.2, 0.2, 81)
    current = 200e-6 * voltage + 30e-6 * voltage ** 2 + 80e-6 * voltage ** 3
    _, (linear, cubic) = model.odd_fit(voltage, current)
    assert linear == approx(200e-6, rel=1e-3)
    assert cubic == approx(80e-6, rel=1e-3)


@pytest.mark.parametrize("voltage, current, order", [
    (np.linspace(0.0, 0.2, 20), np.linspace(0.0, 1e-5, 20), 3),
    (np.linspace(-0.2, 0.2, 20), np.linspace(0.0, 1e-5, 19), 3),
    (np.linspace(-0.2, 0.2, 20), np.full(20, np.nan), 3),
    (np.linspace(-0.2, 0.2, 4), np.linspace(0.0, 1e-5, 4), 3),
    (np.linspace(-0.2, 0.2, 20), np.linspace(0.0, 1e-5, 20), 2),
])
def test_odd_fit_refuses_bad_sweeps(voltage, current, order):
    with pytest.raises(model.MeasureError):
        model.odd_fit(voltage, current, order)


# excess phase

def test_excess_pole_from_the_lag():
    lag = math.degrees(math.atan(1e6 / 48e6))
    assert model.excess_pole(-lag, 1e6) == approx(48e6, rel=1e-9)
    assert model.pole_magnitude(1e6, 48e6) == approx(1 / math.hypot(1, 1 / 48), rel=1e-12)


@pytest.mark.parametrize("phase", [1.2, 0.0, -90.0, float("nan"), "lag"])
def test_excess_pole_refuses_a_lead_or_garbage(phase):
    with pytest.raises(model.MeasureError):
        model.excess_pole(phase, 1e6)


# capacitance

def test_capacitance_from_the_current_into_the_node():
    current = complex(1e-9, 2 * math.pi * 1e6 * 300e-15)
    assert model.capacitance(1e6, current) == approx(300e-15, rel=1e-12)
    assert model.capacitance(1e6, 2 * current, voltage=2.0) == approx(300e-15, rel=1e-12)


@pytest.mark.parametrize("current", [complex(0, -1.9e-6), 1.9e-6, complex("nan")])
def test_capacitance_refuses_wrong_sign_real_or_nan(current):
    with pytest.raises(model.MeasureError):
        model.capacitance(1e6, current)


# noise

FREQUENCY = np.logspace(4, 7, 61)


def test_white_flicker_fit_recovers_both_terms():
    density = np.sqrt(2.7e-23 + 5.3e-18 / FREQUENCY)
    white, flicker = model.white_flicker_fit(FREQUENCY, density)
    assert white == approx(2.7e-23, rel=1e-9)
    assert flicker == approx(5.3e-18, rel=1e-9)


def test_white_flicker_fit_without_flicker():
    density = np.sqrt(4e-24 * (1 + FREQUENCY / 1e9))
    white, flicker = model.white_flicker_fit(FREQUENCY, density)
    assert flicker == 0.0
    assert white == approx(4e-24, rel=0.01)


@pytest.mark.parametrize("frequency, density", [
    (FREQUENCY, np.zeros(FREQUENCY.size)),
    (FREQUENCY, -np.ones(FREQUENCY.size)),
    (FREQUENCY[::-1], np.ones(FREQUENCY.size)),
    (FREQUENCY, np.ones(FREQUENCY.size - 1)),
    (FREQUENCY[:3], np.ones(3)),
])
def test_white_flicker_fit_refuses_bad_spectra(frequency, density):
    with pytest.raises(model.MeasureError):
        model.white_flicker_fit(frequency, density)


def test_integrated_noise_of_a_white_band():
    frequency = np.logspace(3, 8, 501)
    density = np.full(frequency.size, 8e-12)
    rms = model.integrated_noise(frequency, density, 1e4, 1e7)
    assert rms == approx(8e-12 * math.sqrt(1e7 - 1e4), rel=1e-9)


def test_integrated_noise_refuses_a_band_outside_the_sweep():
    with pytest.raises(model.MeasureError):
        model.integrated_noise(FREQUENCY, np.ones(FREQUENCY.size), 1e3, 1e7)


def test_spot_density_between_points():
    density = 1e-11 * (FREQUENCY / 1e4) ** -0.5
    assert model.spot_density(FREQUENCY, density, 3.3e5) == approx(1e-11 * 33 ** -0.5, rel=1e-9)
    with pytest.raises(model.MeasureError):
        model.spot_density(FREQUENCY, density, 2e7)


def test_noise_bandwidth_of_a_biquad_is_pi_over_2_f0_over_q():
    frequency = np.logspace(3, 9, 20001)
    q = 3.82
    response = 1.0 / (1.0 + 1j * q * (frequency / 1e6 - 1e6 / frequency))
    bandwidth = model.noise_bandwidth(frequency, 2e4 * response, 2e4)
    assert bandwidth == approx(math.pi / 2 * 1e6 / q, rel=2e-3)


def test_noise_bandwidth_refuses_a_low_peak():
    frequency = np.logspace(5, 7, 201)
    with pytest.raises(model.MeasureError):
        model.noise_bandwidth(frequency, np.full(frequency.size, 2.0 + 0j), 1.0)


def test_dynamic_range():
    assert model.dynamic_range_db(10e-6, 5e-9) == pytest.approx(66.0206, abs=1e-4)
    with pytest.raises(model.MeasureError):
        model.dynamic_range_db(10e-6, 0.0)


# model cards and the bench's levels

PARAMETERS = {"gm": 200e-6, "gm3": -67e-6, "go": 140e-9, "vo": 1.9, "cinp": 300e-15, "cinn": 280e-15,
              "cout": 240e-15, "fp": 48e6, "sw": 2.7e-23, "sf": 5.3e-18, "af": 1.0}


def test_card_names_every_parameter():
    line = model.card("ota_g2", PARAMETERS)
    assert line.startswith(".model ota_g2 ota gm=0.0002 gm3=-6.7e-05 ")
    assert "fp=48000000 " in line


@pytest.mark.parametrize("change", [{"fp": None}, {"gain": 1.0}, {"gm": float("nan")}])
def test_card_refuses_missing_unknown_or_nan(change):
    parameters = dict(PARAMETERS)
    for key, value in change.items():
        if value is None:
            del parameters[key]
        else:
            parameters[key] = value
    with pytest.raises(model.MeasureError):
        model.card("ota_g2", parameters)


def test_levels_from_the_filter_point():
    start = ".nodeset v(bp)=1.885\n.nodeset v(xdut.lp)=1.908\n.nodeset v(xdut.vref)=1.884\n"
    assert bench.levels(start) == {"bp": 1.885, "lp": 1.908, "vref": 1.884}
    with pytest.raises(model.ModelError, match="xdut.lp"):
        bench.levels(".nodeset v(bp)=1.885\n.nodeset v(xdut.vref)=1.884\n")


# the compiled model against its own fit

def test_compiled_model_gives_back_its_parameters(tmp_path):
    osdi = tmp_path / "ota.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "ota.va"), "-o", str(osdi)], check=True,
                   capture_output=True, text=True)
    deck = "\n".join([
        "* ota model with known parameters",
        model.card("amp", PARAMETERS),
        "Vinp inp 0 dc 0 ac 1",
        "Vinn inn 0 dc 0",
        "Vout out 0 dc 0",
        "Hsense sense 0 Vout 1",
        "Nota inp inn out 0 amp",
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "ac lin 1 1meg 1meg",
        "wrdata ac.txt i(vout) i(vinp)",
        "dc vinp -0.2 0.2 0.01",
        "wrdata dc.txt i(vout)",
        "noise v(sense) vinp dec 20 10k 10meg",
        "setplot previous",
        "wrdata noise.txt onoise_spectrum",
        ".endc",
        ".end",
        ""])
    ngspice.run(deck, tmp_path, name="ota")

    ac = ngspice.read_wrdata(tmp_path / "ac.txt", ["i(vout)", "i(vinp)"])
    output = ac["i(vout)"][0]
    pole = model.excess_pole(math.degrees(np.angle(output)), 1e6)
    assert pole == approx(48e6, rel=1e-3)
    assert abs(output) / model.pole_magnitude(1e6, pole) == approx(200e-6, rel=1e-4)
    assert model.capacitance(1e6, -ac["i(vinp)"][0]) == approx(300e-15, rel=1e-4)

    dc = ngspice.read_wrdata(tmp_path / "dc.txt", ["i(vout)"])
    _, (linear, cubic) = model.odd_fit(dc["scale"], dc["i(vout)"])
    assert linear == approx(200e-6, rel=1e-3)
    assert cubic == approx(-67e-6, rel=1e-2)

    noise = ngspice.read_wrdata(tmp_path / "noise.txt", ["onoise_spectrum"])
    white, flicker = model.white_flicker_fit(noise["scale"], noise["onoise_spectrum"])
    assert white == approx(2.7e-23, rel=1e-3)
    assert flicker == approx(5.3e-18, rel=1e-3)


# the bench's own control and reading code on the compiled model

LEVELS = {"bp": 1.88, "lp": 1.905, "vref": 1.88}
# unequal pin capacitances and a go that carries current, so a swapped or doubled term shows
KNOWN = {"gm": 180e-6, "gm3": -50e-6, "go": 150e-9, "vo": 1.7, "cinp": 310e-15, "cinn": 260e-15,
         "cout": 230e-15, "fp": 45e6, "sw": 2.5e-23, "sf": 4.0e-18, "af": 1.0}


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    osdi = tmp_path_factory.mktemp("osdi") / "ota.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "ota.va"), "-o", str(osdi)], check=True,
                   capture_output=True, text=True)
    return osdi


@pytest.mark.parametrize("name", ["g1", "g2", "g3"])
def test_bench_fit_gives_back_a_known_model_in_each_role(tmp_path, compiled, name):
    role = bench.ROLES[name]
    card = dict(KNOWN, vo=LEVELS[role.out])
    deck = "\n".join([
        f"* {name} role on a known model",
        model.card("known", card),
        f"Vinp inp 0 dc {LEVELS[role.inp]} ac 0",
        f"Vinn inn 0 dc {LEVELS[role.inn]} ac 0",
        f"Vout out 0 dc {LEVELS[role.out]} ac 0",
        "Hsense sense 0 Vout 1",
        "Nota inp inn out 0 known",
        ".control",
        f"pre_osdi {compiled}",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        bench.ota_control(name, role, LEVELS),
        ".endc",
        ".end",
        ""])
    ngspice.run(deck, tmp_path, name=name)
    fitted = bench.parameters(tmp_path, name, role, LEVELS)
    for key in ("gm", "go", "cinp", "cinn", "cout", "fp", "sw", "sf"):
        assert fitted[key] == approx(KNOWN[key], rel=2e-3), key
    assert fitted["gm3"] == approx(KNOWN["gm3"], rel=2e-2)
    assert fitted["vo"] == LEVELS[role.out]


def test_bench_fit_refuses_a_missing_run(tmp_path):
    with pytest.raises(Exception):
        bench.parameters(tmp_path, "g2", bench.ROLES["g2"], LEVELS)


# vref's shaped noise and the reference module

def shaped(frequency, white, low, exponent, pole):
    return np.sqrt(white + low * frequency ** -exponent / (1 + (frequency / pole) ** 2))


def test_shaped_noise_fit_recovers_a_known_spectrum():
    frequency = np.logspace(4, 7, 61)
    white, low, exponent, pole, error = model.shaped_noise_fit(
        frequency, shaped(frequency, 2.8e-25, 7.5e-22, 0.44, 1.3335e5))
    assert white == approx(2.8e-25, rel=0.01)
    assert low == approx(7.5e-22, rel=0.02)
    assert exponent == approx(0.44, rel=1e-9)
    assert pole == approx(1.3335e5, rel=0.03)
    assert error < 0.01


def test_shaped_noise_fit_tells_white_from_a_plain_flicker():
    frequency = np.logspace(4, 7, 61)
    white, low, exponent, pole, _ = model.shaped_noise_fit(frequency, shaped(frequency, 1e-24, 2e-19, 1.0, 1e9))
    assert white == approx(1e-24, rel=0.01)
    assert exponent == approx(1.0, rel=1e-9)
    # the pole then sits at the top of its grid, a decade over the sweep
    assert pole >= 1e8


@pytest.mark.parametrize("frequency, density", [
    (np.logspace(4, 7, 5), np.full(5, 1e-12)),
    (np.logspace(4, 7, 20), np.zeros(20)),
    (np.logspace(4, 7, 20)[::-1], np.full(20, 1e-12)),
    (np.logspace(4, 7, 20), np.full(19, 1e-12)),
])
def test_shaped_noise_fit_refuses_bad_spectra(frequency, density):
    with pytest.raises(model.MeasureError):
        model.shaped_noise_fit(frequency, density)


REFERENCE = {"vdc": 1.88, "r": 88e3, "c": 25e-12, "sw": 2.8e-25, "sf": 7.5e-22, "af": 0.44, "ft": 1.3e5}


def test_reference_card_names_its_module():
    assert model.card("ref_vref", REFERENCE, module="reference").startswith(".model ref_vref reference vdc=1.88 ")
    with pytest.raises(model.ModelError):
        model.card("ref_vref", REFERENCE)
    with pytest.raises(model.ModelError):
        model.card("ref_vref", REFERENCE, module="nomodule")


def test_bench_fit_gives_back_a_known_reference(tmp_path, compiled):
    deck = "\n".join([
        "* reference with known parameters",
        model.card("known", REFERENCE, module="reference"),
        "Nref vref 0 known",
        "Itest 0 vref dc 0 ac 1",
        ".control",
        f"pre_osdi {compiled}",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        bench.reference_control(),
        ".endc",
        ".end",
        ""])
    ngspice.run(deck, tmp_path, name="ref")
    fitted = bench.reference_parameters(tmp_path, LEVELS)
    assert fitted["vdc"] == LEVELS["vref"]
    assert fitted["r"] == approx(REFERENCE["r"], rel=1e-3)
    assert fitted["c"] == approx(REFERENCE["c"], rel=1e-3)
    assert fitted["sw"] == approx(REFERENCE["sw"], rel=0.02)

    # sf, af and ft trade against each other on their grids, so the spectrum they make is compared
    frequency = np.logspace(4, 7, 31)
    known = shaped(frequency, REFERENCE["sw"], REFERENCE["sf"], REFERENCE["af"], REFERENCE["ft"])
    found = shaped(frequency, fitted["sw"], fitted["sf"], fitted["af"], fitted["ft"])
    assert np.max(np.abs(found / known - 1)) < 0.02


def test_reference_fit_refuses_a_missing_run(tmp_path):
    with pytest.raises(Exception):
        bench.reference_parameters(tmp_path, LEVELS)
