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


def test_spread_percent_is_sample_sigma_over_mean():
    values = [970.0, 990.0, 1010.0, 1030.0]
    sample = math.sqrt(2000 / 3) / 1000 * 100
    population = math.sqrt(2000 / 4) / 1000 * 100
    assert sweeps.spread_percent(values) == pytest.approx(sample, rel=1e-9)
    assert sweeps.spread_percent(values) == pytest.approx(2.582, abs=1e-3)
    assert abs(sweeps.spread_percent(values) - population) > 0.3


@pytest.mark.parametrize("values", [[1000.0], [-1.0, -2.0], [1000.0, float("nan")]])
def test_spread_percent_bad_input(values):
    with pytest.raises(MeasureError):
        sweeps.spread_percent(values)


def test_extremes_either_order():
    assert sweeps.extremes([1, 2, 3], [990.0, 1010.0, 1000.0]) == ((1, 990.0), (2, 1010.0))
    assert sweeps.extremes([1, 2, 3], [1010.0, 990.0, 1000.0]) == ((2, 990.0), (1, 1010.0))
    assert sweeps.extremes([4, 5], [1000.0, 1000.0]) == ((4, 1000.0), (4, 1000.0))
    with pytest.raises(MeasureError):
        sweeps.extremes([1, 2], [1000.0])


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


SWEPT_CASES = [
    ("temperature", "temp", sweeps.TEMPERATURES, "| slow | -10 | 4 | 1023.7 | 3.799 | 85.13 | 1024.1 | 3.796 | 85.12 |",
     "fast_temp_55", ("fast, 55 C", "2 run folders for fast at 55 C")),
    ("supply", "vdd", sweeps.SUPPLIES, "| fast | 3.6 | 4 | 1023.7 | 3.799 | 85.13 | 1024.1 | 3.796 | 85.12 |",
     "tt_vdd_3.60", ("tt, 3.6 V", "2 run folders for tt at 3.6 V")),
]


@pytest.mark.parametrize("sweep, key, values, line, extra, failure", SWEPT_CASES)
def test_swept_condition_folders_by_value(tmp_path, monkeypatch, sweep, key, values, line, extra, failure):
    monkeypatch.setattr(sweeps, "CSV_FOLDER", tmp_path / "csv")
    for corner in sweeps.CORNERS:
        for value in values:
            folder = tmp_path / "spec" / "response" / f"{corner}_{key}_{float(value)}"
            folder.mkdir(parents=True)
            (folder / "command.log").write_text(RESPONSE_LOG)
    text, failures = sweeps.condition_record(tmp_path, sweep)
    assert failures == []
    assert text.startswith(f"# Centre frequency, Q and gain against {sweep}\n")
    assert line in text
    (tmp_path / "spec" / "response" / extra).mkdir()
    _, failures = sweeps.condition_record(tmp_path, sweep)
    assert failures == [failure]


def _sample(tmp_path, corner, sample, text):
    folder = tmp_path / "spec" / "response" / f"{corner}_sample_{sample}"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_mismatch_record(tmp_path, monkeypatch):
    monkeypatch.setattr(sweeps, "CSV_FOLDER", tmp_path / "csv")
    low = RESPONSE_LOG.replace("1024.14 kHz", "940.00 kHz")
    # the search read 1024.15 kHz, so at tt a response of 940 kHz is a different part
    for prefix in ("tt", "slow", "slow_temp_85"):
        _sample(tmp_path, prefix, 1, RESPONSE_LOG)
        _sample(tmp_path, prefix, 2, low)
    text, failures = sweeps.mismatch_record(tmp_path, 3)
    assert [where for where, _ in failures] == ["tt sample 3", "tt sample 2", "slow sample 3",
                                                "slow at 85 C sample 3"]
    assert "## slow at 85 C, ss with wcs passives, 3.0 V, 85 C" in text
    assert "Samples outside 950 to 1050 kHz: 2 (code 4, 1023.7 kHz at 0A, 940.0 kHz at 5uA)." in text
    assert "| tt | f0 (kHz) at 5uA | 2 | 940.0 | 1024.1 | 982.1 | 59.50 |" in text
    assert "| 3 | failed |" in text


FIXED_CODE_LOG = """code = 7
response at 5uA, code 7: f0 995.65 kHz, Q 3.7583, gain 85.276 dBohm
f0_khz = 995.648
q = 3.75831
gain_dbohm = 85.2763
"""


def _fixed_code_log(f0):
    return FIXED_CODE_LOG.replace("f0 995.65 kHz", f"f0 {f0:.2f} kHz")


def test_fixed_code_log():
    run = sweeps.parse_fixed_code_log(FIXED_CODE_LOG)
    assert run.code == sweeps.FIXED_CODE == 7 and run.error is None
    assert run.figures == {"5uA": (995.65, 3.7583, 85.276)}


@pytest.mark.parametrize("text", [
    FIXED_CODE_LOG.replace("code = 7\n", ""),
    FIXED_CODE_LOG.replace("code = 7", "code = 8").replace("code 7:", "code 8:"),
    FIXED_CODE_LOG.replace("code 7:", "code 8:"),
    FIXED_CODE_LOG.replace("response at 5uA", "response at 0A"),
    FIXED_CODE_LOG.split("response at")[0],
    FIXED_CODE_LOG.replace("Q 3.7583", "Q nan"),
    FIXED_CODE_LOG + "response at 5uA, code 7: f0 995.65 kHz, Q 3.7583, gain 85.276 dBohm\n",
    "trim code  7: f0   995.65 kHz\n" + FIXED_CODE_LOG,
    FIXED_CODE_LOG + "code = 7\n",
    FIXED_CODE_LOG + "stray line\n",
    "",
])
def test_fixed_code_log_garbled(text):
    with pytest.raises(sweeps.ParseError):
        sweeps.parse_fixed_code_log(text)


def test_fixed_code_log_with_traceback_keeps_error():
    text = "code = 7\nTraceback (most recent call last):\n  File x\nSimulationError: no convergence\n"
    run = sweeps.parse_fixed_code_log(text)
    assert run.error == "SimulationError: no convergence"
    assert run.figures == {}


def _fixed_code_sample(tmp_path, sample, text):
    folder = tmp_path / "spec" / "fixed_code" / f"tt_sample_{sample}"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_fixed_code_record_lists_failed_samples(tmp_path, monkeypatch):
    monkeypatch.setattr(sweeps, "CSV_FOLDER", tmp_path / "csv")
    _fixed_code_sample(tmp_path, 1, _fixed_code_log(1000.0))
    _fixed_code_sample(tmp_path, 2, _fixed_code_log(1020.0))
    _fixed_code_sample(tmp_path, 3, FIXED_CODE_LOG.replace("gain 85.276", "gain x"))
    _fixed_code_sample(tmp_path, 5, "code = 7\nTraceback (most recent call last):\nRuntimeError: boom\n")
    text, failures = sweeps.fixed_code_record(tmp_path, 5)
    assert [where for where, _ in failures] == ["tt sample 3", "tt sample 4", "tt sample 5"]
    assert failures[2][1] == "RuntimeError: boom"
    assert "2 of 5 samples ran. The 3 that failed are listed under Failures" in text
    for sample in (3, 4, 5):
        assert f"| {sample} | failed |" in text
    assert "| 2 | 1020.0 | 3.758 | 85.28 |" in text
    assert "| f0 (kHz) | 2 | 1000.0 | 1020.0 | 1010.0 | 14.14 |" in text


def test_fixed_code_record_sigma_and_target(tmp_path, monkeypatch):
    monkeypatch.setattr(sweeps, "CSV_FOLDER", tmp_path / "csv")
    # sample sigma 14.14 kHz is 1.40 % of 1010 kHz; the population sigma would read 0.99 %
    _fixed_code_sample(tmp_path, 1, _fixed_code_log(1000.0))
    _fixed_code_sample(tmp_path, 2, _fixed_code_log(1020.0))
    text, failures = sweeps.fixed_code_record(tmp_path, 2)
    assert failures == []
    assert "2 of 2 samples ran.\n" in text
    assert "The f0 sigma is 14.14 kHz, 1.40 % of the mean of 1010.0 kHz." in text
    assert "at most 2.5 % one sigma: met." in text
    assert "Lowest f0 1000.0 kHz (sample 1), highest 1020.0 kHz (sample 2)." in text


def test_fixed_code_record_target_missed_and_worst_in_either_order(tmp_path, monkeypatch):
    monkeypatch.setattr(sweeps, "CSV_FOLDER", tmp_path / "csv")
    # 35.36 kHz of 1025 kHz is 3.45 %
    _fixed_code_sample(tmp_path, 1, _fixed_code_log(1050.0))
    _fixed_code_sample(tmp_path, 2, _fixed_code_log(1000.0))
    text, failures = sweeps.fixed_code_record(tmp_path, 2)
    assert failures == []
    assert "The f0 sigma is 35.36 kHz, 3.45 % of the mean of 1025.0 kHz." in text
    assert "at most 2.5 % one sigma: missed." in text
    assert "Lowest f0 1000.0 kHz (sample 2), highest 1050.0 kHz (sample 1)." in text


def test_fixed_code_record_with_one_sample_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sweeps, "CSV_FOLDER", tmp_path / "csv")
    _fixed_code_sample(tmp_path, 1, FIXED_CODE_LOG)
    text, failures = sweeps.fixed_code_record(tmp_path, 2)
    assert [where for where, _ in failures] == ["tt sample 2", "tt, f0 (kHz)", "tt, Q", "tt, gain (dBohm)",
                                                "tt, f0 sigma"]
    assert "1 of 2 samples ran." in text
    assert "one sigma: not judged." in text
    assert ": met." not in text and ": missed." not in text


def test_main_writes_fixed_code_record(tmp_path, monkeypatch):
    monkeypatch.setattr(sweeps, "CSV_FOLDER", tmp_path / "csv")
    _fixed_code_sample(tmp_path, 1, _fixed_code_log(1000.0))
    _fixed_code_sample(tmp_path, 2, _fixed_code_log(1020.0))
    record = tmp_path / "record.md"
    status = sweeps.main(["fixed_code", "--run", str(tmp_path), "--log", str(tmp_path / "sim.log"), "--status", "0",
                          "--command", "make sweep-fixed-code: signoff sim ...", "--commit", "abc1234",
                          "--date", "2026-12-25", "--samples", "2", "--record", str(record)])
    assert status == 0
    text = record.read_text()
    assert text.startswith("# Centre frequency at a fixed trim code over mismatch\n")
    assert "from `make sweep-fixed-code` on commit abc1234, 2026-12-25." in text
    assert "    make sweep-fixed-code: signoff sim ..." in text
    assert text.endswith("## Failures\n\nNo run failed.\n")
