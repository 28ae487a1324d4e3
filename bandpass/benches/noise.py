"""Noise: input-referred noise at 1 MHz from .noise to the photodiode source, at 0 and 5 uA DC."""

import re

from .. import ngspice
from .common import PHOTOCURRENTS, deck, dut, emit, fixture, label, main, search, seed

CONTRIBUTORS = 6
_DEVICE = re.compile(r"^onoise_(\S+?)\s*=\s*(\S+)\s*$", re.MULTILINE)


def contributions(log_text, gain):
    """Largest input-referred device contributions in pA/rtHz, from 'print all' of the noise1 plot."""
    found = {}
    for name, value in _DEVICE.findall(log_text):
        if name == "spectrum" or re.search(r"_(flicker|ibd|ibs|idid|ididedge|igd|igig|igs|rbulk|rdrain|"
                                           r"rgate|rjund|rjuns|rsource|rwell|\w*noise\w*)$", name):
            continue
        found[name] = float(value) / gain * 1e12
    if not found:
        raise ValueError("no device contributions in the noise log")
    return sorted(found.items(), key=lambda item: -item[1])[:CONTRIBUTORS]


def noise(where):
    code = search(where)
    emit("code", code)

    start = seed(where, code)

    for idc in PHOTOCURRENTS:
        body = dut() + "\n" + fixture(idc=idc, iac=1, code=code) + start
        control = "noise v(bp) ipd lin 1 1meg 1meg 1\nsetplot noise1\nprint all\n"
        log = ngspice.run(deck(where, f"noise at {label(idc)}", body, control), where.directory,
                          name=f"noise_{idc}")
        figures = ngspice.read_figures(log, ["inoise_spectrum", "onoise_spectrum"])
        gain = figures["onoise_spectrum"] / figures["inoise_spectrum"]
        for device, value in contributions(log, gain):
            print(f"noise at {label(idc)}, {device}: {value:.3f} pA/rtHz", flush=True)
        print(f"noise at {label(idc)}: {figures['inoise_spectrum'] * 1e12:.3f} pA/rtHz", flush=True)
        emit("in_pa_rthz", figures["inoise_spectrum"] * 1e12)


if __name__ == "__main__":
    main(noise)
