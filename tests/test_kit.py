"""Kit facts the design leans on, checked with ngspice on this machine's kit."""

import math
import os
from pathlib import Path

import pytest

from bandpass import ngspice

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
BOLTZMANN = 1.380649e-23


def test_rppd_makes_thermal_noise(tmp_path):
    deck = f"""* rppd thermal noise
.lib {MODELS}/cornerRES.lib res_typ
.temp 27
Iin 0 a dc 0 ac 1
XR a 0 0 rppd w=2u l=38u b=0 m=1
.control
set num_threads=1
op
print v(a)
noise v(a) Iin lin 1 1meg 1meg
setplot noise1
print onoise_spectrum
.endc
.end
"""
    dc = ngspice.run(deck.replace("dc 0 ac 1", "dc 1u ac 1"), tmp_path, name="dc")
    resistance = ngspice.read_figures(dc, ["v(a)"])["v(a)"] / 1e-6
    log = ngspice.run(deck, tmp_path, name="noise")
    density = ngspice.read_figures(log, ["onoise_spectrum"])["onoise_spectrum"]
    expected = math.sqrt(4 * BOLTZMANN * 300.15 * resistance)
    assert 4e3 < resistance < 2e4
    assert density == pytest.approx(expected, rel=0.05)
