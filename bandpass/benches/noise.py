"""Noise: input-referred noise at 1 MHz to the photodiode source, and vref's noise at 100 kHz and 1 MHz, at 0 and 5 uA DC."""

import re

from .. import ngspice
from .common import PHOTOCURRENTS, deck, dut, emit, fixture, label, main, search, seed

CONTRIBUTORS = 6
VREF_CONTRIBUTORS = 3
# vref spot points: figure tag, frequency, words
VREF_POINTS = (("100k", 100e3, "100 kHz"), ("1m", 1e6, "1 MHz"))
_DEVICE = re.compile(r"^onoise_(\S+?)\s*=\s*(\S+)\s*$", re.MULTILINE)


def devices(log_text):
    """Device contributions to the output noise in V/rtHz, largest first, from 'print all' of the noise1 plot."""
    found = {}
    for name, value in _DEVICE.findall(log_text):
        if name == "spectrum" or re.search(r"_(flicker|ibd|ibs|idid|ididedge|igd|igig|igs|rbulk|rdrain|"
                                           r"rgate|rjund|rjuns|rsource|rwell|\w*noise\w*)$", name):
            continue
        found[name] = float(value)
    if not found:
        raise ValueError("no device contributions in the noise log")
    return sorted(found.items(), key=lambda item: -item[1])


def contributions(log_text, gain):
    """Largest input-referred device contributions in pA/rtHz."""
    return [(name, value / gain * 1e12) for name, value in devices(log_text)[:CONTRIBUTORS]]


def output_density(log_text, count=VREF_CONTRIBUTORS):
    """Output noise density and the largest device contributions to it, all in nV/rtHz."""
    total = ngspice.read_figures(log_text, ["onoise_spectrum"])["onoise_spectrum"]
    return total * 1e9, [(name, value * 1e9) for name, value in devices(log_text)[:count]]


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

        # vref, from the same photodiode source
        for tag, frequency, words in VREF_POINTS:
            control = f"noise v(xdut.vref) ipd lin 1 {frequency:g} {frequency:g} 1\nsetplot noise1\nprint all\n"
            log = ngspice.run(deck(where, f"vref noise at {label(idc)}, {words}", body, control), where.directory,
                              name=f"noise_vref_{tag}_{idc}")
            total, largest = output_density(log)
            for device, value in largest:
                print(f"vref noise at {label(idc)}, {words}, {device}: {value:.3f} nV/rtHz", flush=True)
            print(f"vref noise at {label(idc)}, {words}: {total:.3f} nV/rtHz", flush=True)
            emit(f"vref_{tag}_nv_rthz", total)


if __name__ == "__main__":
    main(noise)
