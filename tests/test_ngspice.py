import math
from pathlib import Path

import numpy as np
import pytest

from bandpass import measure, ngspice
from bandpass.ngspice import DataError, SimulationError

CASES = Path(__file__).parent / "cases"
R = 1e3
C = 1e-9
POLE = 1 / (2 * math.pi * R * C)

RC_DECK = """\
* rc low-pass for the ngspice driver tests
V1 in 0 dc 0 ac 1 pulse(0 1 1u 1n 1n 50u 100u)
R1 in out 1k
C1 out 0 1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 100 1k 10meg
wrdata rc_ac.txt v(out) mag(v(out))
meas ac pole when vdb(out)=-3.0103
echo "tau_figure = 1e-6"
tran 5n 20u
wrdata rc_tran.txt v(out)
.endc
.end
"""


@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("rc")
    return workdir, ngspice.run(RC_DECK, workdir, name="rc")


# running decks

def test_run_writes_deck_log_and_spiceinit(rc_run):
    workdir, log = rc_run
    assert (workdir / "rc.sp").read_text() == RC_DECK
    assert (workdir / "rc.log").read_text() == log
    assert (workdir / ".spiceinit").is_file()


def test_rc_ac_pole(rc_run):
    workdir, _ = rc_run
    data = ngspice.read_wrdata(workdir / "rc_ac.txt", ["v(out)", "mag(v(out))"])
    response = data["v(out)"]
    assert np.iscomplexobj(response)
    assert not np.iscomplexobj(data["mag(v(out))"])
    assert np.allclose(np.abs(response), data["mag(v(out))"])

    log_f = np.log10(data["scale"])
    db = 20 * np.log10(np.abs(response))
    pole = 10 ** np.interp(-10 * math.log10(2), db[::-1], log_f[::-1])
    assert pole == pytest.approx(POLE, rel=0.01)
    phase = np.degrees(np.angle(response))
    assert np.interp(math.log10(POLE), log_f, phase) == pytest.approx(-45.0, abs=0.5)


def test_rc_transient_step(rc_run):
    workdir, _ = rc_run
    data = ngspice.read_wrdata(workdir / "rc_tran.txt", ["v(out)"])
    t, v = data["scale"], data["v(out)"]
    assert np.interp(1e-6 + R * C, t, v) == pytest.approx(1 - math.exp(-1), rel=0.01)
    settle = measure.settle_time(t, v, 1.0, 0.01, t_zero=1e-6)
    assert settle == pytest.approx(R * C * math.log(100), rel=0.01)


def test_rc_printed_figures(rc_run):
    _, log = rc_run
    figures = ngspice.read_figures(log, ["pole", "tau_figure"])
    assert figures["pole"] == pytest.approx(POLE, rel=0.01)
    assert figures["tau_figure"] == 1e-6


@pytest.mark.parametrize("body", [
    "X1 in 0 nosuchsub\n.control\nop\n.endc\n",
    "R1 in 0 1k\n.control\nop\nwrdata bad.txt v(nosuchnode)\n.endc\n",
    "R1 in 0 1k\nC1 in 0 1n\n.control\nac dec 10 1k 1meg\nmeas ac fbad when vdb(in)=10\n.endc\n",
    "R1 in 0 1k\n.control\nop\nprint v(nosuchnode)\n.endc\n",
])
def test_failing_decks_raise(tmp_path, body):
    deck = "* deliberate error\nV1 in 0 dc 1 ac 1\n" + body + ".end\n"
    with pytest.raises(SimulationError):
        ngspice.run(deck, tmp_path)


def test_transient_op_fallback_is_refused(tmp_path):
    with pytest.raises(SimulationError, match="Transient op started"):
        ngspice.run((CASES / "fallback.sp").read_text(), tmp_path)


def test_missing_kit_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SimulationError):
        ngspice.run(RC_DECK, tmp_path)


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07, timestep = 1.25e-22",
    "Warning: source stepping failed",
    "Note: Transient op started",
    "Error: no such vector novec",
    " meas tran tsettle when v(bp)=1.65 failed!",
    " .meas ac fbad when vdb(x)=100 failed!",
    "ERROR: fatal error in ngspice, exit(1)",
])
def test_check_log_flags_failures(line):
    with pytest.raises(SimulationError):
        ngspice.check_log("Circuit: test\n" + line + "\nDone\n")


def test_check_log_passes_clean_log(rc_run):
    _, log = rc_run
    ngspice.check_log(log)
    ngspice.check_log("Warning: singular matrix:  check node cz\nNote: Dynamic gmin stepping completed\n")
    ngspice.check_log("Circuit: * Error amplifier bench\nNo. of Data Rows : 1\n")


# wrdata files

def test_wrdata_names_with_spaces_and_complex():
    data = ngspice.read_wrdata(
        CASES / "wrdata_expression.txt", ["v(in) - v(out)", "mag(v(out)/1)", "v(out)"])
    assert data["scale"].tolist() == [1e3, 1e4]
    assert data["v(in) - v(out)"][1] == pytest.approx(3.93231759e-03 + 6.25847783e-02j)
    assert data["mag(v(out)/1)"][0] == pytest.approx(9.99980261e-01)
    assert data["v(out)"][1] == pytest.approx(9.96067682e-01 - 6.25847783e-02j)


def test_wrdata_subset_and_case():
    data = ngspice.read_wrdata(CASES / "wrdata_expression.txt", ["V(OUT)"])
    assert set(data) == {"scale", "V(OUT)"}
    assert data["V(OUT)"][0] == pytest.approx(9.99960523e-01 - 6.28293727e-03j)


def test_wrdata_long_names():
    long_name = "v(a_very_long_node_name_x)"
    data = ngspice.read_wrdata(CASES / "wrdata_long_names.txt", ["zmag"])
    assert data["zmag"][2] == pytest.approx(9.98031905e-01)
    data = ngspice.read_wrdata(CASES / "wrdata_long_names.txt", [long_name, f"mag({long_name})"])
    assert data[long_name][1] == pytest.approx(9.99605372e-01 - 1.98613356e-02j)
    assert data[f"mag({long_name})"][1] == pytest.approx(9.99802666e-01)


@pytest.mark.parametrize("case", [
    "wrdata_garbled.txt",
    "wrdata_truncated.txt",
    "wrdata_header_only.txt",
    "wrdata_no_header.txt",
    "wrdata_nan.txt",
    "wrdata_missing.txt",
])
def test_bad_wrdata_raises(case):
    with pytest.raises(DataError):
        ngspice.read_wrdata(CASES / case, ["v(out)"])


def test_wrdata_without_asked_name_raises():
    with pytest.raises(DataError):
        ngspice.read_wrdata(CASES / "wrdata_expression.txt", ["v(bp)"])


# printed figures

def test_read_figures_last_value_wins():
    log = "f0 = 9.9e+05\nq                   =  3.81e+00\nf0 = 1.0e+06\n"
    assert ngspice.read_figures(log, ["f0", "q"]) == {"f0": 1.0e6, "q": 3.81}


@pytest.mark.parametrize("log", [
    "q = 3.8\n",
    "f0 = \n",
    "f0 = 1.0e+00,2.0e+00\n",
    "f0 = nan\n",
    "f0 = failed\n",
])
def test_read_figures_bad_raises(log):
    with pytest.raises(DataError):
        ngspice.read_figures(log, ["f0"])


# operating points

def _fallback_build(start, control):
    deck = (CASES / "fallback.sp").read_text()
    head, _ = deck.split(".control", 1)
    return head + start + ".control\nset num_threads=1\n" + control + ".endc\n.end\n"


def test_converged_point_takes_newton_plainly_where_it_converges(tmp_path, monkeypatch):
    calls = []

    def run(deck, workdir, name="deck", timeout_s=None, settling=False):
        calls.append((name, settling))
        return "a = 1.5\nb = 0.25\n"

    monkeypatch.setattr(ngspice, "run", run)
    start = ngspice.converged_point(lambda start, control: start + control, tmp_path, "point")
    assert start == ".nodeset v(a)=1.5\n.nodeset v(b)=0.25\n"
    assert calls == [("point", False)]


def test_converged_point_restarts_newton_from_the_settled_state(tmp_path, monkeypatch):
    calls = []

    def run(deck, workdir, name="deck", timeout_s=None, settling=False):
        calls.append((name, settling, deck))
        if name == "point":
            raise SimulationError("ngspice reported:\n  Note: Transient op started\n")
        if name == "point_settle":
            return "a = 1.4\n"
        return "a = 1.41\n"

    monkeypatch.setattr(ngspice, "run", run)
    start = ngspice.converged_point(lambda start, control: start + control, tmp_path, "point")
    assert start == ".nodeset v(a)=1.41\n"
    assert [(name, settling) for name, settling, _ in calls] == [
        ("point", False), ("point_settle", True), ("point_settled", False)]
    assert calls[1][2].startswith(ngspice.SETTLE + "\nop")
    assert calls[2][2].startswith(".nodeset v(a)=1.4\nop")


def test_converged_point_ramps_the_supplies_where_the_settling_stalls(tmp_path, monkeypatch):
    calls = []

    def run(deck, workdir, name="deck", timeout_s=None, settling=False):
        calls.append((name, settling, deck))
        if name in ("point", "point_settle"):
            raise SimulationError("ngspice reported:\n  Timestep too small\n")
        if name == "point_ramp":
            return "a = 1.3\n"
        return "a = 1.31\n"

    monkeypatch.setattr(ngspice, "run", run)
    start = ngspice.converged_point(lambda start, control: start + control, tmp_path, "point")
    assert start == ".nodeset v(a)=1.31\n"
    assert [(name, settling) for name, settling, _ in calls] == [
        ("point", False), ("point_settle", True), ("point_ramp", True), ("point_ramped", False)]
    assert calls[2][2].startswith(ngspice.RAMPED_SETTLE + "\nop")
    assert calls[3][2].startswith(".nodeset v(a)=1.3\nop")


def test_converged_point_fails_when_every_start_fails(tmp_path, monkeypatch):
    def run(deck, workdir, name="deck", timeout_s=None, settling=False):
        raise SimulationError(f"ngspice {name} failed\n")

    monkeypatch.setattr(ngspice, "run", run)
    with pytest.raises(SimulationError, match="both pseudo-transient starts failed"):
        ngspice.converged_point(lambda start, control: start + control, tmp_path, "point")


def test_converged_point_fails_where_no_operating_point_exists(tmp_path):
    with pytest.raises(SimulationError):
        ngspice.converged_point(_fallback_build, tmp_path, "point")


def test_settling_run_needs_its_pseudo_transient(tmp_path):
    with pytest.raises(SimulationError, match="no pseudo-transient"):
        ngspice.run(RC_DECK, tmp_path, settling=True)
