from pathlib import Path

import numpy as np
import pytest

from bandpass import netlist, ngspice
from bandpass.benches import common, late_reference, noise, startup
from bandpass.fixture import fixture

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


def test_devices_walks_the_hierarchy():
    found = netlist.devices([CASES / "netlist" / "top.spice"])
    paths = sorted(path for path, _, _, _ in found)
    assert paths == sorted([
        "n.xdut.xbias.xn9.nsg13_hv_nmos",
        "n.xdut.xbias.xrep.xm1.nsg13_hv_nmos",
        "n.xdut.xbias.xrep.xm3.nsg13_hv_nmos",
        "n.xdut.xbias.xrep.xp1.nsg13_hv_pmos",
        "n.xdut.xg1.xm1.nsg13_hv_nmos",
        "n.xdut.xg1.xm3.nsg13_hv_nmos",
        "n.xdut.xg1.xp1.nsg13_hv_pmos",
    ])
    assert ("n.xdut.xg1.xm3.nsg13_hv_nmos", "leaf", "xm3", "sg13_hv_nmos") in found


def test_devices_missing_file_or_top_raises(tmp_path):
    with pytest.raises(netlist.NetlistError):
        netlist.devices([tmp_path / "none.spice"])
    with pytest.raises(netlist.NetlistError):
        netlist.devices([CASES / "netlist" / "cells.spice"])


LOG = """
inoise_spectrum = 8.0e-12
onoise_spectrum = 1.6e-07
onoise_n.xdut.xg2.xm1.nsg13_hv_nmos = 4.0e-08
onoise_n.xdut.xg2.xm1.nsg13_hv_nmos_flicker = 3.0e-08
onoise_n.xdut.xg3.xt1.nsg13_hv_nmos = 6.0e-08
onoise_n.xdut.xg1.xrp1.nr1 = 2.0e-08
onoise_n.xdut.xg1.xrp1.nr1_body thermal noise = 1.9e-08
"""


def test_noise_contributions_input_referred_largest_first():
    found = noise.contributions(LOG, gain=2e4)
    assert [name for name, _ in found] == ["n.xdut.xg3.xt1.nsg13_hv_nmos", "n.xdut.xg2.xm1.nsg13_hv_nmos",
                                           "n.xdut.xg1.xrp1.nr1"]
    assert found[0][1] == pytest.approx(3.0)
    assert found[2][1] == pytest.approx(1.0)


def test_noise_contributions_in_either_order():
    lines = LOG.strip().splitlines()
    assert noise.contributions("\n".join(reversed(lines)), 2e4) == noise.contributions(LOG, 2e4)


def test_noise_contributions_empty_log_raises():
    with pytest.raises(ValueError):
        noise.contributions("inoise_spectrum = 1e-12\n", 1e4)


def test_vref_density_and_largest_devices_in_nv():
    total, largest = noise.output_density(LOG)
    assert total == pytest.approx(160.0)
    assert largest == [("n.xdut.xg3.xt1.nsg13_hv_nmos", pytest.approx(60.0)),
                       ("n.xdut.xg2.xm1.nsg13_hv_nmos", pytest.approx(40.0)),
                       ("n.xdut.xg1.xrp1.nr1", pytest.approx(20.0))]


def test_vref_density_without_a_total_or_devices_raises():
    with pytest.raises(ngspice.DataError):
        noise.output_density(LOG.replace("onoise_spectrum", "onoise_total"))
    with pytest.raises(ValueError, match="no device contributions"):
        noise.output_density("onoise_spectrum = 3.7e-09\n")


def test_startup_ramps_supply_reference_and_pins():
    text = startup.ramped(fixture(idc="5u", iac=None, code=5), 1e-3)
    assert "Vdd vdd 0 pwl(0 0 0.001 {vdd})" in text
    assert "Biref iref vss I = min(time/0.001,1)*10e-6*0.5*(1+tanh((v(iref,vss)-0.15)/0.05))" in text
    assert "Vtrim2 trim2_drive vss pwl(0 0 0.001 {vdd*code_bit2})" in text
    assert "Ipd vdd bp dc 5u" in text


def test_startup_ramp_without_sources_raises():
    with pytest.raises(RuntimeError):
        startup.ramped("Vdd vdd 0 {vdd}\n", 1e-3)


def test_late_reference_gates_the_sink_and_drops_the_pin_resistor():
    text = late_reference.late(fixture(idc="0", iac=None, code=7))
    assert "Biref iref vss I = min(max((time-6e-05)/1e-06,0),1)*10e-6*0.5*(1+tanh((v(iref,vss)-0.15)/0.05))" in text
    assert "Vdd vdd 0 pwl(0 0 1e-05 {vdd})" in text
    assert not any(line.split()[:1] == ["Rref"] for line in text.splitlines())


def test_late_reference_without_the_pin_resistor_raises():
    text = "\n".join(line for line in fixture(idc="0", iac=None, code=7).splitlines() if not line.startswith("Rref"))
    with pytest.raises(RuntimeError):
        late_reference.late(text)


def test_late_reference_settle_after_the_switch_on():
    t = np.linspace(0, 200e-6, 20001)
    v = np.where(t < 60e-6, 1.09, 0.62 + 0.47 * np.exp(-(t - 60e-6) / 2e-6))
    assert late_reference.settle(t, v, 0.62, 60e-6) == pytest.approx(2e-6 * np.log(0.47 / 0.0062), rel=1e-2)
    rising = np.where(t < 60e-6, 0.2, 0.62 - 0.42 * np.exp(-(t - 60e-6) / 4e-6))
    assert late_reference.settle(t, rising, 0.62, 60e-6) == pytest.approx(4e-6 * np.log(0.42 / 0.0062), rel=1e-2)


def test_late_reference_settle_of_an_oscillation_is_none():
    t = np.linspace(0, 200e-6, 20001)
    v = 0.57 + 0.2 * np.sin(2 * np.pi * t / 9e-6)
    assert late_reference.settle(t, v, 0.62, 60e-6) is None


def test_late_reference_settle_of_a_garbled_record_raises():
    t = np.linspace(0, 200e-6, 201)
    with pytest.raises(ValueError):
        late_reference.settle(t, np.full(201, np.nan), 0.62, 60e-6)
    with pytest.raises(ValueError):
        late_reference.settle(t[::-1], np.full(201, 0.62), 0.62, 60e-6)


def test_headroom_margin_skips_off_devices_and_keeps_sign():
    from bandpass.benches import headroom
    values = {"@a[vds]": 0.9, "@a[vdss]": 0.3, "@a[ids]": 5e-6,
              "@b[vds]": 0.2, "@b[vdss]": 0.35, "@b[ids]": -2e-6,
              "@c[vds]": 0.0, "@c[vdss]": 0.3, "@c[ids]": 1e-12}
    table = sorted(headroom.margin_table(values, ["a", "b", "c"]))
    assert [path for _, path in table] == ["b", "a"]
    assert table[0][0] == pytest.approx(-0.15)
    assert table[1][0] == pytest.approx(0.6)
    reverse = sorted(headroom.margin_table(values, ["c", "b", "a"]))
    assert reverse == table


def test_headroom_margin_all_off_raises():
    from bandpass.benches import headroom
    with pytest.raises(ValueError):
        headroom.margin_table({"@c[vds]": 0.0, "@c[vdss]": 0.3, "@c[ids]": 0.0}, ["c"])


def test_nodesets_take_circuit_nodes_only():
    log = "bp = 1.88e+00\nxdut.vtail = 7.3e-01\nn.xdut.xg1.xm1.nsg13_hv_nmos#bi = 1e-10\nvdd#branch = -8e-04\n"
    text = ngspice.nodesets(log)
    assert text == ".nodeset v(bp)=1.88e+00\n.nodeset v(xdut.vtail)=7.3e-01\n"


def test_nodesets_from_an_empty_log_raise():
    with pytest.raises(ValueError):
        ngspice.nodesets("Doing analysis at TEMP = 27\n")


def test_lock_check_accepts_a_small_error_in_either_direction():
    startup.check_lock({"v(xdut.xbias.x)": 1.865, "v(xdut.vref)": 1.885}, 15)
    startup.check_lock({"v(xdut.xbias.x)": 1.905, "v(xdut.vref)": 1.885}, 15)


@pytest.mark.parametrize("x", [1.585, 2.185])
def test_lock_check_refuses_a_latched_point(x):
    with pytest.raises(RuntimeError, match="not locked"):
        startup.check_lock({"v(xdut.xbias.x)": x, "v(xdut.vref)": 1.885}, 15)


# dark operating point of the whole filter

def _typical(folder):
    from types import SimpleNamespace
    from bandpass.benches.ota import CELLS, header
    cells = folder / "cells.spice"
    cells.write_text("".join(f".include {ROOT / 'build' / cell}.spice\n" for cell in CELLS))
    where = SimpleNamespace(process="tt", res="typ", cap="typ", vdd=3.3, temp=27)
    return common.Corner(name="tt", directory=folder, header=header(folder, where), netlist=cells,
                         vdd=3.3, temp=27)


def test_dark_point_is_a_converged_point_near_the_5ua_one(tmp_path):
    where = _typical(tmp_path)
    probe = "op\nprint v(xdut.vref) v(xdut.xbias.x)\n"
    body = common.dut() + "\n" + fixture(idc="0", iac=None, code=7)
    log = ngspice.run(common.deck(where, "dark point", body, probe), tmp_path, name="dark")
    figures = ngspice.read_figures(log, ["v(xdut.vref)", "v(xdut.xbias.x)"])
    start = common.seed(where, 7)
    lit = float(start.split(".nodeset v(xdut.vref)=")[1].split()[0])
    assert figures["v(xdut.vref)"] == pytest.approx(lit, abs=0.005)
    assert abs(figures["v(xdut.xbias.x)"] - figures["v(xdut.vref)"]) < 0.01


def _loop_corner(tmp_path, netlist_text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    return common.Corner(name="tt", directory=tmp_path, header=tmp_path / "header.spice", netlist=netlist,
                         vdd=3.3, temp=27)


def test_loop_breaks_only_the_inner_end_and_keeps_inline_cells(tmp_path):
    from bandpass.benches import loop
    bias = tmp_path / "bias_trim.spice"
    bias.write_text(".subckt bias_trim vdd vtail\nXrep a b x vtail c d vdd vss ota_resistor\n"
                    "Xta sa vtail vss vss sg13_hv_nmos w=1u l=1u\nXtc sb vtail vss vss sg13_hv_nmos w=1u l=1u\n"
                    "Xct1 vtail vss cap_cmim w=1u l=1u\n.ends\n")
    inline = ".subckt ota_gyrator inp inn out vtail vcasn vcasp vdd vss\nXM1 a inp b vss sg13_hv_nmos\n.ends\n"
    cells = loop.broken_cells(_loop_corner(tmp_path, f'.include "{bias}"\n{inline}')).read_text()
    assert inline in cells
    copy = (tmp_path / "bias_trim_loop.spice").read_text()
    assert f".include {tmp_path / 'bias_trim_loop.spice'}" in cells
    assert "Xrep a b x vtail_loop c d vdd vss ota_resistor" in copy
    assert "Xta sa vtail_loop vss vss" in copy and "Xtc sb vtail vss vss" in copy
    assert "Xct1 vtail vss" in copy
    assert "Vloop vtail_loop vtail dc 0 ac 1\n.ends" in copy


def test_loop_without_the_inner_end_raises(tmp_path):
    from bandpass.benches import loop
    bias = tmp_path / "bias_trim.spice"
    bias.write_text(".subckt bias_trim vdd vtail\nXrep a b x vtail c d vdd vss ota_resistor\n.ends\n")
    with pytest.raises(RuntimeError, match="no xta on vtail"):
        loop.broken_cells(_loop_corner(tmp_path, f'.include "{bias}"\n'))


def test_replica_offset_spread_in_percent_of_v_r():
    from bandpass.benches import offset
    mean, sigma, percent = offset.spread([0.002, -0.002, 0.004, -0.004], 0.15)
    assert mean == pytest.approx(0.0, abs=1e-12)
    assert sigma == pytest.approx(0.0036515, rel=1e-4)
    assert percent == pytest.approx(2.4343, rel=1e-4)
    # the same offsets against half the V_R read twice the percentage
    assert offset.spread([0.002, -0.002, 0.004, -0.004], 0.075)[2] == pytest.approx(2 * percent, rel=1e-9)


@pytest.mark.parametrize("offsets, v_r", [([0.001], 0.15), ([0.001, 0.002], 0.0), ([0.001, 0.002], -0.15)])
def test_replica_offset_spread_refuses_bad_input(offsets, v_r):
    from bandpass.benches import offset
    with pytest.raises(ValueError):
        offset.spread(offsets, v_r)


def test_lock_error_keeps_its_sign():
    from bandpass.benches import headroom
    above = {"v(xdut.xbias.x)": 2.0031, "v(xdut.vref)": 2.0}
    below = {"v(xdut.xbias.x)": 2.0, "v(xdut.vref)": 2.0031}
    assert headroom.lock_error(above) == pytest.approx(3.1e-3, abs=1e-9)
    assert headroom.lock_error(below) == pytest.approx(-3.1e-3, abs=1e-9)
    with pytest.raises(KeyError):
        headroom.lock_error({"v(xdut.vref)": 2.0})


def test_swing_probes_measure_each_device_over_the_window():
    from bandpass.benches import distortion
    saves, measures = distortion.swing_probes(["n.a", "n.b"], 29e-6, 30e-6)
    assert saves == ["save v(bp)", "save @n.a[vds] @n.a[vdss] @n.a[ids]", "save @n.b[vds] @n.b[vdss] @n.b[ids]"]
    assert "let margin1 = @n.b[vds] - @n.b[vdss]" in measures
    assert "meas tran swing1 min margin1 from=2.9e-05 to=3e-05" in measures
    assert "meas tran current0 min magnitude0 from=2.9e-05 to=3e-05" in measures


def test_swing_table_takes_the_worst_over_the_period_and_skips_off_devices():
    from bandpass.benches import distortion
    values = {"swing0": 0.12, "current0": 40e-6, "swing1": -0.03, "current1": 2e-6,
              "swing2": -0.5, "current2": 1e-12}
    table = distortion.swing_table(values, ["n.a", "n.b", "n.c"])
    assert table == [(-0.03, "n.b"), (0.12, "n.a")]
    swapped = {"swing0": -0.03, "current0": 2e-6, "swing1": 0.12, "current1": 40e-6,
               "swing2": -0.5, "current2": 1e-12}
    assert distortion.swing_table(swapped, ["n.b", "n.a", "n.c"]) == table


def test_swing_table_with_a_missing_or_all_off_device_raises():
    from bandpass.benches import distortion
    with pytest.raises(KeyError):
        distortion.swing_table({"swing0": 0.1}, ["n.a"])
    with pytest.raises(ValueError):
        distortion.swing_table({"swing0": 0.1, "current0": 0.0}, ["n.a"])


def test_swing_figures_missing_from_the_log_fail():
    with pytest.raises(ngspice.DataError):
        ngspice.read_figures("swing0 = 1.2e-01\ncurrent0 = garbled\n", ["swing0", "current0"])
    with pytest.raises(ngspice.DataError):
        ngspice.read_figures("swing0 = 1.2e-01\n", ["swing0", "current0"])
