"""Model: each OTA fitted alone at the corner, then the Verilog-A filter against the transistor filter."""

import math
import re
from dataclasses import dataclass

import numpy as np

from .. import measure, model, ngspice
from ..fixture import SINK, code_bits, fixture
from .common import PHOTOCURRENTS, ROOT, ac, control_block, deck, dut, emit, label, main, search, seed
from .transconductance import gm_phase

OSDI = ROOT / "build" / "ota.osdi"
TONE = 1e6
GO_FREQUENCY = 1e3
# the DC transfer is fitted over the swing of bp at 10 uA peak, with some room
FIT_SPAN = 0.2
FIT_STEP = 5e-3
NOISE_SWEEP = "dec 20 10k 10meg"
FILTER_NOISE_LOW = 1e4
FILTER_NOISE_HIGH = 1e8
SIGNAL_PEAK = 10e-6
# the specification's noise bandwidth, pi/2 f0/Q
NOISE_BANDWIDTH = 411e3


@dataclass(frozen=True)
class Role:
    cell: str
    driven: str
    inp: str
    inn: str
    out: str


# filter nodes on each pin, as in spice/bandpass.spice
ROLES = {
    "g1": Role("ota_resistor", "inn", inp="vref", inn="bp", out="bp"),
    "g2": Role("ota_gyrator", "inp", inp="bp", inn="vref", out="lp"),
    "g3": Role("ota_gyrator", "inn", inp="vref", inn="lp", out="bp"),
}
LEVEL_NODES = {"bp": "bp", "lp": "xdut.lp", "vref": "xdut.vref"}
_NODESET = re.compile(r"^\.nodeset v\(([^)]+)\)=(\S+)$", re.MULTILINE)


def levels(start):
    """DC levels of bp, lp and vref from the .nodeset lines of the filter's point."""
    found = {name.lower(): float(value) for name, value in _NODESET.findall(start)}
    missing = [node for node in LEVEL_NODES.values() if node not in found]
    if missing:
        raise model.ModelError(f"the filter's point lacks {', '.join(missing)}")
    return {net: found[node] for net, node in LEVEL_NODES.items()}


# each OTA alone

def biased_deck(where, title, code, lines, control, start=""):
    """A deck with bias_trim at the code, fed as in the filter, around the given lines."""
    bits = code_bits(code)
    return "\n".join([
        f"* {title}",
        f".include {where.header.resolve()}",
        f".include {where.netlist.resolve()}",
        "",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        f"Biref iref vss I = {SINK}",
        "Rref iref vss 10meg",
        *[f"Vt{bit} t{bit} vss {{vdd*{value}}}" for bit, value in enumerate(bits)],
        "Xbias vdd vss iref t0 t1 t2 t3 vref vtail vcasn vcasp bias_trim",
        "",
        *lines,
        start,
        *control_block(control)])


def ota_deck(where, name, role, level, code, control, start=""):
    return biased_deck(where, f"{role.cell} alone as {name}", code, [
        "* pins at their levels in the filter at 5 uA, output current sensed as a voltage",
        f"Vinp inp vss dc {level[role.inp]:.9g} ac 0",
        f"Vinn inn vss dc {level[role.inn]:.9g} ac 0",
        f"Vout out vss dc {level[role.out]:.9g} ac 0",
        "Hsense sense vss Vout 1",
        f"Xota inp inn out vtail vcasn vcasp vdd vss {role.cell}"], control, start)


def ota_control(name, role, level):
    driven = f"v{role.driven}"
    other = level[role.inn if role.driven == "inp" else role.inp]
    return "\n".join([
        "alter vinp acmag = 1",
        f"ac lin 1 {TONE:g} {TONE:g}",
        f"wrdata {name}_inp.txt i(vout) i(vinp)",
        "alter vinp acmag = 0",
        "alter vinn acmag = 1",
        f"ac lin 1 {TONE:g} {TONE:g}",
        f"wrdata {name}_inn.txt i(vout) i(vinn)",
        "alter vinn acmag = 0",
        "alter vout acmag = 1",
        f"ac lin 1 {GO_FREQUENCY:g} {GO_FREQUENCY:g}",
        f"wrdata {name}_go.txt i(vout)",
        f"ac lin 1 {TONE:g} {TONE:g}",
        f"wrdata {name}_cout.txt i(vout)",
        "alter vout acmag = 0",
        f"dc {driven} {other - FIT_SPAN:.9g} {other + FIT_SPAN + FIT_STEP / 2:.9g} {FIT_STEP:g}",
        f"wrdata {name}_dc.txt i(vout)",
        f"alter {driven} acmag = 1",
        f"noise v(sense) {driven} {NOISE_SWEEP}",
        "setplot previous",
        f"wrdata {name}_noise.txt onoise_spectrum",
        ""])


def fit(where, name, role, level, code):
    """Parameters of the model for one OTA in its filter role."""
    start = ngspice.converged_point(
        lambda guess, control: ota_deck(where, name, role, level, code, control, guess),
        where.directory, f"{name}_point")
    ngspice.run(ota_deck(where, name, role, level, code, ota_control(name, role, level), start),
                where.directory, name=name)
    return parameters(where.directory, name, role, level)


def parameters(folder, name, role, level):
    """Fitted parameters from the files that ota_control writes, printed as they are read."""

    def read(suffix, names):
        return ngspice.read_wrdata(folder / f"{name}_{suffix}.txt", names)

    # transconductance, with the sign of the pin that is driven in the filter
    on_inp = read("inp", ["i(vout)", "i(vinp)"])
    on_inn = read("inn", ["i(vout)", "i(vinn)"])
    sign = 1.0 if role.driven == "inp" else -1.0
    driven = on_inp if role.driven == "inp" else on_inn
    gm_us, phase = gm_phase(driven["scale"], sign * driven["i(vout)"], TONE)
    pole = model.excess_pole(phase, TONE)

    # a source's current is the one out of the node, so the pin draws minus it
    cinp = model.capacitance(TONE, -on_inp["i(vinp)"][0])
    cinn = model.capacitance(TONE, -on_inn["i(vinn)"][0])
    cout = model.capacitance(TONE, -read("cout", ["i(vout)"])["i(vout)"][0])
    go = -read("go", ["i(vout)"])["i(vout)"][0].real
    if go < 0:
        raise model.ModelError(f"{name}: negative output conductance {go:.4g} S")

    sweep = read("dc", ["i(vout)"])
    other = level[role.inn if role.driven == "inp" else role.inp]
    differential = sign * (sweep["scale"] - other)
    offset, (linear, cubic) = model.odd_fit(differential, sweep["i(vout)"], order=3)

    noise = read("noise", ["onoise_spectrum"])
    white, flicker = model.white_flicker_fit(noise["scale"], noise["onoise_spectrum"])
    fitted = (white + flicker / noise["scale"]) ** 0.5
    misfit = float(max(abs(fitted / noise["onoise_spectrum"] - 1.0))) * 100.0

    fitted = {"gm": gm_us * 1e-6 / model.pole_magnitude(TONE, pole), "gm3": cubic, "go": go,
              "vo": level[role.out], "cinp": cinp, "cinn": cinn, "cout": cout, "fp": pole,
              "sw": white, "sf": flicker, "af": 1.0}
    emit(f"{name}_gm_us", fitted["gm"] * 1e6)
    emit(f"{name}_phase_deg", phase)
    emit(f"{name}_fp_mhz", pole / 1e6)
    emit(f"{name}_gm_dc_us", linear * 1e6)
    emit(f"{name}_gm3_ua_v3", cubic * 1e6)
    emit(f"{name}_offset_na", offset * 1e9)
    emit(f"{name}_go_ns", go * 1e9)
    emit(f"{name}_cinp_ff", cinp * 1e15)
    emit(f"{name}_cinn_ff", cinn * 1e15)
    emit(f"{name}_cout_ff", cout * 1e15)
    emit(f"{name}_white_pa_rthz", math.sqrt(white) * 1e12)
    emit(f"{name}_flicker_corner_khz", flicker / white / 1e3)
    emit(f"{name}_noise_misfit_pct", misfit)
    return fitted


# vref of bias_trim alone

def reference_deck(where, code, control, start=""):
    return biased_deck(where, "bias_trim alone, vref driven by a test current", code,
                       ["Itest vss vref dc 0 ac 1"], control, start)


def reference_control():
    return "\n".join([
        f"ac lin 1 {GO_FREQUENCY:g} {GO_FREQUENCY:g}",
        "wrdata ref_r.txt v(vref)",
        f"ac lin 1 {TONE:g} {TONE:g}",
        "wrdata ref_c.txt v(vref)",
        f"ac {NOISE_SWEEP}",
        "wrdata ref_z.txt v(vref)",
        f"noise v(vref) itest {NOISE_SWEEP}",
        "setplot previous",
        "wrdata ref_noise.txt onoise_spectrum",
        ""])


def fit_reference(where, code, level):
    """Thevenin and noise of vref, taken from bias_trim alone at the code."""
    start = ngspice.converged_point(lambda guess, control: reference_deck(where, code, control, guess),
                                    where.directory, "ref_point")
    ngspice.run(reference_deck(where, code, reference_control(), start), where.directory, name="ref")
    return reference_parameters(where.directory, level)


def reference_parameters(folder, level):
    """Parameters of the reference module from the files that reference_control writes."""

    def read(suffix):
        return ngspice.read_wrdata(folder / f"ref_{suffix}.txt", ["v(vref)"])

    resistance = read("r")["v(vref)"][0].real
    if resistance <= 0:
        raise model.ModelError(f"vref output resistance {resistance:.4g} Ohm is not positive")
    capacitance = model.capacitance(TONE, 1.0 / read("c")["v(vref)"][0])

    # the voltage noise over the measured impedance is the noise current into vref
    impedance = read("z")
    noise = ngspice.read_wrdata(folder / "ref_noise.txt", ["onoise_spectrum"])
    if not np.allclose(impedance["scale"], noise["scale"], rtol=1e-9, atol=0.0):
        raise model.ModelError("the impedance and noise sweeps of vref have different frequencies")
    current = noise["onoise_spectrum"] / np.abs(impedance["v(vref)"])
    white, low, exponent, pole, misfit = model.shaped_noise_fit(noise["scale"], current)

    fitted = {"vdc": level["vref"], "r": resistance, "c": capacitance, "sw": white, "sf": low,
              "af": exponent, "ft": pole}
    emit("ref_r_kohm", resistance / 1e3)
    emit("ref_c_pf", capacitance * 1e12)
    emit("ref_noise_1meg_nv_rthz", model.spot_density(noise["scale"], noise["onoise_spectrum"], TONE) * 1e9)
    emit("ref_white_pa_rthz", math.sqrt(white) * 1e12)
    emit("ref_low_exponent", exponent)
    emit("ref_low_pole_khz", pole / 1e3)
    emit("ref_noise_misfit_pct", misfit * 100.0)
    return fitted


def characterise(where, code, level):
    """.model cards of the three OTAs, written to the run folder and returned as text."""
    fitted = {name: fit(where, name, role, level, code) for name, role in ROLES.items()}

    # go adds to g1 on bp and damps the gyrator on lp, so it must stay small against every gm
    emit("go_pct_of_gm", max(100.0 * values["go"] / values["gm"] for values in fitted.values()))

    cards = [model.card(f"ota_{name}", values) for name, values in fitted.items()]
    cards.append(model.card("ref_vref", fit_reference(where, code, level), module="reference"))
    text = "* fitted by bandpass.benches.model at corner " + where.name + f", code {code}\n" + "\n".join(cards) + "\n"
    (where.directory / "ota_models.spice").write_text(text)
    print(text, end="", flush=True)
    return text


# the filter of three models

def filter_body(cards, idc, code, tran=None):
    """The model filter with the extracted cap_array, the bench's photodiode and load."""
    lines = [
        cards.rstrip("\n"),
        "",
        "* vref from the fitted reference, whose level is the transistor filter's own",
        "Nref vref vss ref_vref",
        "Ng1 vref bp bp vss ota_g1",
        "Ng2 bp vref lp vss ota_g2",
        "Ng3 vref lp bp vss ota_g3",
        "Xcap bp lp vss cap_array",
        "",
        fixture(idc=idc, iac=None if tran else 1, tran=tran, code=code)]
    return "\n".join(lines)


def filter_deck(where, title, body, control):
    # Signoff's [spice] osdi reaches only its own start-up file, and ngspice.run puts the kit's
    # beside every deck, so the model is loaded here before the circuit is read.
    return "\n".join([
        f"* {title}",
        f".include {where.header.resolve()}",
        f".include {where.netlist.resolve()}",
        "",
        body.rstrip("\n"),
        "",
        *control_block(control, first=[f"pre_osdi {OSDI}"])])


def model_response(where, cards, idc, code):
    """f0, peak, Q, input noise at 1 MHz, rms input noise and noise bandwidth of the model filter."""
    name = f"model_{idc}"
    control = "\n".join([
        "ac dec 400 300k 3meg",
        f"wrdata {name}_ac.txt v(bp)",
        f"ac dec 100 {FILTER_NOISE_LOW:g} {FILTER_NOISE_HIGH:g}",
        f"wrdata {name}_wide.txt v(bp)",
        f"noise v(bp) ipd dec 50 {FILTER_NOISE_LOW:g} {FILTER_NOISE_HIGH:g}",
        "setplot previous",
        f"wrdata {name}_noise.txt inoise_spectrum onoise_spectrum",
        ""])
    ngspice.run(filter_deck(where, f"model filter at {label(idc)}", filter_body(cards, idc, code), control),
                      where.directory, name=name)
    narrow = ngspice.read_wrdata(where.directory / f"{name}_ac.txt", ["v(bp)"])
    f0, peak = measure.peak(narrow["scale"], narrow["v(bp)"])
    q = measure.q_factor(narrow["scale"], narrow["v(bp)"])
    wide = ngspice.read_wrdata(where.directory / f"{name}_wide.txt", ["v(bp)"])
    bandwidth = model.noise_bandwidth(wide["scale"], wide["v(bp)"], peak)
    noise = ngspice.read_wrdata(where.directory / f"{name}_noise.txt", ["inoise_spectrum", "onoise_spectrum"])
    spot = model.spot_density(noise["scale"], noise["inoise_spectrum"], TONE)
    rms = model.integrated_noise(noise["scale"], noise["onoise_spectrum"], FILTER_NOISE_LOW, FILTER_NOISE_HIGH) / peak
    return f0, peak, q, spot, rms, bandwidth


def transistor_noise(where, code, idc, start):
    body = dut() + "\n" + fixture(idc=idc, iac=1, code=code) + start
    control = "noise v(bp) ipd lin 1 1meg 1meg 1\nsetplot noise1\nprint all\n"
    log = ngspice.run(deck(where, f"transistor noise at {label(idc)}", body, control), where.directory,
                      name=f"transistor_noise_{idc}")
    return ngspice.read_figures(log, ["inoise_spectrum"])["inoise_spectrum"]


def bench(where):
    if not OSDI.is_file():
        raise FileNotFoundError(f"no {OSDI} (make build/ota.osdi)")
    code = search(where)
    emit("code", code)
    start = seed(where, code)
    level = levels(start)
    for net, value in level.items():
        print(f"transistor filter at 5uA: {net} {value:.6f} V", flush=True)

    transistors = {}
    for idc in PHOTOCURRENTS:
        frequency, response = ac(where, code, idc, start, "response")
        f0, peak = measure.peak(frequency, response)
        transistors[idc] = (f0, measure.q_factor(frequency, response), measure.gain_dbohm(peak),
                            transistor_noise(where, code, idc, start))

    cards = characterise(where, code, level)

    for idc in PHOTOCURRENTS:
        f0, peak, q, spot, rms, bandwidth = model_response(where, cards, idc, code)
        f0_t, q_t, gain_t, spot_t = transistors[idc]
        error = (f0 - f0_t) / f0_t * 100.0
        print(f"model at {label(idc)}, code {code}: f0 {f0 / 1e3:.2f} kHz against {f0_t / 1e3:.2f} kHz "
              f"({error:+.3f} %), Q {q:.4f} against {q_t:.4f}, gain {measure.gain_dbohm(peak):.3f} against "
              f"{gain_t:.3f} dBohm, noise at 1 MHz {spot * 1e12:.3f} against {spot_t * 1e12:.3f} pA/rtHz", flush=True)
        emit("f0_khz", f0 / 1e3)
        emit("transistor_f0_khz", f0_t / 1e3)
        emit("f0_error_pct", abs(error))
        emit("q", q)
        emit("transistor_q", q_t)
        emit("gain_dbohm", measure.gain_dbohm(peak))
        emit("transistor_gain_dbohm", gain_t)
        emit("in_pa_rthz", spot * 1e12)
        emit("transistor_in_pa_rthz", spot_t * 1e12)
        # The row takes the spot noise over the 411 kHz noise bandwidth. The whole-band integral is
        # printed beside it; it lacks vref's noise below f0, which the model does not carry.
        emit("noise_bandwidth_khz", bandwidth / 1e3)
        emit("dynamic_range_db", model.dynamic_range_db(SIGNAL_PEAK, spot * math.sqrt(NOISE_BANDWIDTH)))
        emit("noise_rms_na", rms * 1e9)
        emit("dynamic_range_integrated_db", model.dynamic_range_db(SIGNAL_PEAK, rms))


if __name__ == "__main__":
    main(bench)
