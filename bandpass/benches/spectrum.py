"""Input-referred noise spectrum, 10 kHz to 10 MHz, trimmed, at 0 and 5 uA DC."""

from .. import ngspice, sweeps
from .common import PHOTOCURRENTS, deck, dut, emit, fixture, label, main, search, seed

# the last 1 keeps every device's noise parts at each point, for the flicker share
SWEEP = "dec 10 10k 10meg 1"
VECTORS = ["inoise_spectrum", "onoise_spectrum"]


def spectrum(where):
    code = search(where)
    emit("code", code)
    start = seed(where, code)

    for idc in PHOTOCURRENTS:
        body = dut() + "\n" + fixture(idc=idc, iac=1, code=code) + start
        name = f"spectrum_{idc}"
        control = (f"noise v(bp) ipd {SWEEP}\nsetplot noise1\nwrdata {name}.txt {' '.join(VECTORS)}\n"
                   f"set filetype=ascii\nwrite {name}.raw all\n")
        ngspice.run(deck(where, f"noise spectrum at {label(idc)}", body, control), where.directory, name=name)
        data = ngspice.read_wrdata(where.directory / f"{name}.txt", VECTORS)
        names, vectors = sweeps.read_raw(where.directory / f"{name}.raw")
        share = sweeps.flicker_share(names, vectors)
        if len(share) != len(data["scale"]):
            raise ValueError(f"{name}: {len(share)} points in the rawfile, {len(data['scale'])} in the spectrum")
        for frequency, density, part in zip(data["scale"], data["inoise_spectrum"], share):
            print(f"noise at {label(idc)}, {frequency:.6g} Hz: {density * 1e12:.4f} pA/rtHz, "
                  f"flicker share {part:.4f}", flush=True)


if __name__ == "__main__":
    main(spectrum)
