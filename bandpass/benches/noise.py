"""Noise: input-referred noise at 1 MHz from .noise to the photodiode source, at 0 and 5 uA DC."""

import re

from .. import ngspice
from .common import deck, dut, emit, fixture, main, search

CONTRIBUTORS = 6
_DEVICE = re.compile(r"^onoise_(\S+?)\s*=\s*(\S+)\s*$", re.MULTILINE)
_NODE = re.compile(r"^([a-z0-9_.]+)\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


def nodesets(log_text):
    """.nodeset lines for every circuit node of a 'print all' after op (device-internal nodes left out)."""
    lines = [f".nodeset v({name})={value}" for name, value in _NODE.findall(log_text)
             if not name.lower().startswith("n.")]
    if not lines:
        raise ValueError("no node voltages in the operating-point log")
    return "\n".join(lines) + "\n"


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

    # Newton and the transient-op fallback both stall at 0 uA, where the transient op stops before
    # the large bias capacitors settle and leaves a wrong state. The 5 uA point converges directly,
    # so its node voltages seed both noise runs; the solver still finds each point itself.
    body = dut() + "\n" + fixture(idc="5u", iac=1, code=code)
    log = ngspice.run(deck(where, "operating point at 5uA", body, "op\nprint all\n"), where.directory,
                      name="noise_op")
    seed = nodesets(log)

    for idc in ("0", "5u"):
        body = dut() + "\n" + fixture(idc=idc, iac=1, code=code) + seed
        control = "noise v(bp) ipd lin 1 1meg 1meg 1\nsetplot noise1\nprint all\n"
        log = ngspice.run(deck(where, f"noise at {idc}A", body, control), where.directory, name=f"noise_{idc}")
        figures = ngspice.read_figures(log, ["inoise_spectrum", "onoise_spectrum"])
        gain = figures["onoise_spectrum"] / figures["inoise_spectrum"]
        for device, value in contributions(log, gain):
            print(f"noise at {idc}A, {device}: {value:.3f} pA/rtHz", flush=True)
        emit("in_pa_rthz", figures["inoise_spectrum"] * 1e12)


if __name__ == "__main__":
    main(noise)
