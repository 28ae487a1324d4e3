import math

import numpy as np
import pytest

from bandpass import sweeps
from bandpass.measure import MeasureError


# largest step

def test_step_known_values():
    percent, low, high = sweeps.largest_step([0, 1, 2, 3], [100.0, 104.0, 110.0, 111.0])
    assert percent == pytest.approx(100 * 6 / 104, rel=1e-9)
    assert (low, high) == (1, 2)


def test_step_worst_first_or_last():
    assert sweeps.largest_step([0, 1, 2, 3], [100.0, 110.0, 112.0, 113.0])[1:] == (0, 1)
    assert sweeps.largest_step([0, 1, 2, 3], [100.0, 101.0, 102.0, 112.0])[1:] == (2, 3)


def test_step_keeps_sign_of_a_fall():
    percent, low, high = sweeps.largest_step([13, 14, 15], [1400.0, 1466.0, 1300.0])
    assert percent == pytest.approx(-100 * 166 / 1466, rel=1e-9)
    assert (low, high) == (14, 15)


def test_step_unsorted_codes_and_gaps():
    # 4 is missing, so 3 and 5 are not adjacent
    percent, low, high = sweeps.largest_step([5, 3, 2, 6], [150.0, 100.0, 98.0, 153.0])
    assert (low, high) == (2, 3)
    assert percent == pytest.approx(100 * 2 / 98, rel=1e-9)


@pytest.mark.parametrize("codes, values", [
    ([0, 2], [1.0, 2.0]),
    ([0, 1], [1.0]),
    ([0, 0], [1.0, 2.0]),
    ([0, 1], [1.0, float("nan")]),
    ([0, 1], [0.0, 1.0]),
    ([0, 1.0], [1.0, 2.0]),
    ([0, 1], ["a", "b"]),
])
def test_step_bad_input(codes, values):
    with pytest.raises(MeasureError):
        sweeps.largest_step(codes, values)


# spectrum

def test_density_at_log_interpolation():
    freq = np.array([1e4, 1e5, 1e6])
    density = np.array([100.0, 10.0, 1.0])
    assert sweeps.density_at(freq, density, 1e5) == pytest.approx(10.0)
    assert sweeps.density_at(freq, density, 10 ** 4.5) == pytest.approx(10 ** 1.5)
    with pytest.raises(MeasureError):
        sweeps.density_at(freq, density, 2e6)


def test_flicker_corner_of_known_share():
    # flicker power S0 fc / f against white S0: the share is fc / (f + fc), one half at fc
    freq = 1e4 * 10 ** (np.arange(31) / 10)
    share = 15e3 / (freq + 15e3)
    assert sweeps.flicker_corner(freq, share) == pytest.approx(15e3, rel=0.02)
    share = 60e3 / (freq + 60e3)
    assert sweeps.flicker_corner(freq, share) == pytest.approx(60e3, rel=0.02)


def test_flicker_corner_takes_the_highest_fall():
    freq = np.array([1e4, 2e4, 4e4, 8e4, 1.6e5, 3.2e5])
    share = np.array([0.9, 0.4, 0.3, 0.7, 0.2, 0.1])
    assert 8e4 < sweeps.flicker_corner(freq, share) < 1.6e5
    share = np.array([0.9, 0.4, 0.3, 0.35, 0.2, 0.1])
    assert 1e4 < sweeps.flicker_corner(freq, share) < 2e4


@pytest.mark.parametrize("share", [
    [0.4, 0.3, 0.2],
    [0.9, 0.8, 0.7],
    [0.9, 1.5, 0.1],
    [0.9, float("nan"), 0.1],
])
def test_flicker_corner_bad_or_out_of_sweep(share):
    with pytest.raises(MeasureError):
        sweeps.flicker_corner([1e4, 1e5, 1e6], share)


def _noise_vectors():
    names = ["frequency", "onoise_spectrum", "onoise_m.x1.m0", "onoise_m.x1.m0_flicker",
             "onoise_m.x1.m0_thermal", "onoise_n.x2.nr1", "onoise_n.x2.nr1_body 1/f noise",
             "onoise_n.x2.nr1_body thermal noise"]
    flicker_m, thermal_m, flicker_r, thermal_r = 3.0, 4.0, 1.0, 2.0
    total = math.sqrt(flicker_m ** 2 + thermal_m ** 2 + flicker_r ** 2 + thermal_r ** 2)
    row = [1e4, total, 5.0, flicker_m, thermal_m, math.sqrt(5.0), flicker_r, thermal_r]
    return names, np.array([row, row])


def test_flicker_share_of_parts():
    names, data = _noise_vectors()
    share = sweeps.flicker_share(names, data)
    assert share == pytest.approx([10 / 30, 10 / 30])


def test_flicker_share_refuses_missing_part():
    names, data = _noise_vectors()
    with pytest.raises(MeasureError):
        sweeps.flicker_share(names[:-1], data[:, :-1])


def test_flicker_share_needs_flicker_and_total():
    names, data = _noise_vectors()
    with pytest.raises(MeasureError):
        sweeps.flicker_share(names[:1] + names[2:], data[:, [0, 2, 3, 4, 5, 6, 7]])
    keep = [0, 1, 2, 4, 5, 7]
    with pytest.raises(MeasureError):
        sweeps.flicker_share([names[i] for i in keep], data[:, keep])


RAW = """Title: * test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 2
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e+04
\t2.0e-07
 1\t1.0e+05
\t1.0e-07
"""


def test_read_raw(tmp_path):
    path = tmp_path / "good.raw"
    path.write_text(RAW)
    names, data = sweeps.read_raw(path)
    assert names == ["frequency", "onoise_spectrum"]
    assert data.tolist() == [[1e4, 2e-7], [1e5, 1e-7]]


@pytest.mark.parametrize("text", [
    RAW.replace("\t1.0e-07\n", ""),
    RAW.replace("2.0e-07", "abc"),
    RAW.replace("No. Points: 2", "No. Points: 3"),
    RAW.replace("Flags: real", "Flags: complex"),
    RAW.split("Values:")[0],
    "",
])
def test_read_raw_garbled(tmp_path, text):
    path = tmp_path / "bad.raw"
    path.write_text(text)
    with pytest.raises(sweeps.ParseError):
        sweeps.read_raw(path)


def test_read_raw_missing(tmp_path):
    with pytest.raises(sweeps.ParseError):
        sweeps.read_raw(tmp_path / "none.raw")


# statistics

def test_statistics_known_values():
    stats = sweeps.statistics([4.0, 1.0, 3.0, 2.0])
    assert (stats.count, stats.minimum, stats.maximum) == (4, 1.0, 4.0)
    assert stats.mean == pytest.approx(2.5)
    assert stats.sigma == pytest.approx(math.sqrt(5 / 3))


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("inf")], ["x", 1.0]])
def test_statistics_bad_input(values):
    with pytest.raises(MeasureError):
        sweeps.statistics(values)


def test_outside_window():
    assert sweeps.outside([949.0, 950.0, 1000.0, 1050.0, 1051.0], 950, 1050) == [0, 4]
    assert sweeps.outside([1051.0, 949.0], 950, 1050) == [0, 1]
    with pytest.raises(MeasureError):
        sweeps.outside([1.0], 1050, 950)


# bench logs

CODES_LOG = "\n".join(
    ["trim code  0: f0   707.74 kHz", "code = 7"]
    + [f"code {code}: f0 {700 + 40 * code:.3f} kHz, Q 3.78, gain 85.4 dBohm" for code in range(15)]
    + ["code 15 failed: SimulationError | ngspice reported:"]) + "\n"


def test_codes_log():
    run = sweeps.parse_codes_log(CODES_LOG)
    assert run.code == 7 and run.error is None
    assert run.figures[3] == (820.0, 3.78, 85.4)
    assert run.failed_items == {15: "SimulationError | ngspice reported:"}


@pytest.mark.parametrize("text", [
    CODES_LOG.replace("code = 7\n", ""),
    CODES_LOG.replace("code 4: f0", "code 4: f0 x"),
    CODES_LOG + "stray line\n",
    CODES_LOG + "code 3: f0 1.0 kHz, Q 1.0, gain 1.0 dBohm\n",
    CODES_LOG.replace("code 15 failed: SimulationError | ngspice reported:\n", ""),
    CODES_LOG + "code = 8\n",
    "",
])
def test_codes_log_garbled(text):
    with pytest.raises(sweeps.ParseError):
        sweeps.parse_codes_log(text)


def test_codes_log_with_traceback_keeps_error():
    text = CODES_LOG.split("code 5:")[0] + "Traceback (most recent call last):\n  File x\nRuntimeError: boom\n"
    run = sweeps.parse_codes_log(text)
    assert run.error == "RuntimeError: boom"
    assert sorted(run.figures) == [0, 1, 2, 3, 4]


RESPONSE_LOG = """trim code  0: f0   841.54 kHz
trim code  4: f0  1024.15 kHz
code = 4
response at 0A, code 4: f0 1023.74 kHz, Q 3.7994, gain 85.129 dBohm
f0_khz = 1023.74
q = 3.79939
gain_dbohm = 85.1294
response at 5uA, code 4: f0 1024.14 kHz, Q 3.7957, gain 85.117 dBohm
f0_khz = 1024.14
q = 3.79573
gain_dbohm = 85.1174
"""


def test_response_log():
    run = sweeps.parse_response_log(RESPONSE_LOG)
    assert run.code == 4
    assert run.figures == {"0A": (1023.74, 3.7994, 85.129), "5uA": (1024.14, 3.7957, 85.117)}


@pytest.mark.parametrize("text", [
    RESPONSE_LOG.replace("response at 5uA", "response at 7uA"),
    RESPONSE_LOG.split("response at 5uA")[0],
    RESPONSE_LOG.replace("code 4: f0 1024.14", "code 5: f0 1024.14"),
    RESPONSE_LOG.replace("Q 3.7994", "Q nan"),
    RESPONSE_LOG + "warning: something\n",
    RESPONSE_LOG.replace("trim code  4: f0  1024.15 kHz\n", ""),
    RESPONSE_LOG + "trim code  0: f0   841.54 kHz\n",
])
def test_response_log_garbled(text):
    with pytest.raises(sweeps.ParseError):
        sweeps.parse_response_log(text)


def test_spectrum_log():
    text = ("code = 7\nnoise at 0A, 10000 Hz: 6322.5874 pA/rtHz, flicker share 0.6050\n"
            "noise at 5uA, 10000 Hz: 6320.0867 pA/rtHz, flicker share 0.6053\n")
    assert sweeps.parse_spectrum_log(text).code == 7
    with pytest.raises(sweeps.ParseError):
        sweeps.parse_spectrum_log(text.split("noise at 5uA")[0])
    with pytest.raises(sweeps.ParseError):
        sweeps.parse_spectrum_log(text.replace("pA/rtHz", "nA/rtHz"))


# records from run folders

def test_codes_record_lists_missing_corners(tmp_path, monkeypatch):
    monkeypatch.setattr(sweeps, "CSV_FOLDER", tmp_path / "csv")
    folder = tmp_path / "spec" / "codes" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(CODES_LOG)
    text, failures = sweeps.codes_record(tmp_path)
    where = [item for item, _ in failures]
    assert where == ["tt, code 15", "slow", "fast"]
    assert "| 7 | 980.0 (trim) |" in text
    assert "+5.71 % (0 to 1)" in text


def test_main_writes_record_and_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sweeps, "CSV_FOLDER", tmp_path / "csv")
    record = tmp_path / "record.md"
    log = tmp_path / "sim.log"
    log.write_text("signoff sim stopped\n")
    status = sweeps.main(["temperature", "--run", str(tmp_path / "nothing"), "--log", str(log), "--status", "1",
                          "--command", "make sweep-temperature: signoff sim ...", "--commit", "abc1234",
                          "--date", "2026-12-25", "--record", str(record)])
    assert status == 1
    text = record.read_text()
    assert text.startswith("# Centre frequency, Q and gain against temperature\n")
    assert "commit abc1234, 2026-12-25. It exited with 1." in text
    assert "- tt, -40 C: no " in text
    assert "- signoff sim: signoff sim stopped" in text


def test_temperature_folders_by_value(tmp_path, monkeypatch):
    monkeypatch.setattr(sweeps, "CSV_FOLDER", tmp_path / "csv")
    for corner in sweeps.CORNERS:
        for temp in sweeps.TEMPERATURES:
            folder = tmp_path / "spec" / "response" / f"{corner}_temp_{float(temp)}"
            folder.mkdir(parents=True)
            (folder / "command.log").write_text(RESPONSE_LOG)
    text, failures = sweeps.temperature_record(tmp_path)
    assert failures == []
    assert "| slow | -10 | 4 | 1023.7 | 3.799 | 85.13 | 1024.1 | 3.796 | 85.12 |" in text
    (tmp_path / "spec" / "response" / "fast_temp_55").mkdir()
    _, failures = sweeps.temperature_record(tmp_path)
    assert failures == [("fast, 55 C", "2 run folders for fast at 55 C")]


def _sample(tmp_path, corner, sample, text):
    folder = tmp_path / "spec" / "response" / f"{corner}_sample_{sample}"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_mismatch_record(tmp_path, monkeypatch):
    monkeypatch.setattr(sweeps, "CSV_FOLDER", tmp_path / "csv")
    low = RESPONSE_LOG.replace("1024.14 kHz", "940.00 kHz")
    # the search read 1024.15 kHz, so at tt a response of 940 kHz is a different part
    for corner in sweeps.MISMATCH_CORNERS:
        _sample(tmp_path, corner, 1, RESPONSE_LOG)
        _sample(tmp_path, corner, 2, low)
    text, failures = sweeps.mismatch_record(tmp_path, 3)
    assert [where for where, _ in failures] == ["tt sample 3", "tt sample 2", "slow sample 3"]
    assert "Samples outside 950 to 1050 kHz: 2 (code 4, 1023.7 kHz at 0A, 940.0 kHz at 5uA)." in text
    assert "| tt | f0 (kHz) at 5uA | 2 | 940.0 | 1024.1 | 982.1 | 59.50 |" in text
    assert "| 3 | failed |" in text
