"""Testbench sources placed around Xdut vdd vss bp iref trim0 trim1 trim2 trim3 bandpass."""

TRIM_BITS = 4
SINK = "10e-6*0.5*(1+tanh((v(iref,vss)-0.15)/0.05))"


def _value(value):
    if isinstance(value, str):
        return value.strip()
    return format(value, ".12g")


def code_bits(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2 ** TRIM_BITS:
        raise ValueError(f"trim code must be an integer 0..{2 ** TRIM_BITS - 1}, got {code!r}")
    return [(code >> bit) & 1 for bit in range(TRIM_BITS)]


def fixture(idc="5u", iac=1, tran=None, code_params=True, code=0, supply_ac=None):
    bits = code_bits(code)
    if tran is not None:
        photocurrent = _value(tran)
    else:
        photocurrent = f"dc {_value(idc)}"
        if iac is not None:
            photocurrent += f" ac {_value(iac)}"

    if supply_ac is None:
        supplies = ["* supplies", "Vdd vdd 0 {vdd}"]
        cathode = "vdd"
    else:
        # The trim pins already hang on sources of their own, so only the photodiode moves to a
        # quiet copy of the supply.
        supplies = ["* supplies, AC on vdd alone", f"Vdd vdd 0 dc {{vdd}} ac {_value(supply_ac)}",
                    "Vpd vpd 0 {vdd}"]
        cathode = "vpd"

    lines = [
        *supplies,
        "Vss vss 0 0",
        "",
        f"* photodiode, cathode on {cathode}",
        f"Ipd {cathode} bp {photocurrent}",
        f"Cpd {cathode} bp 2p",
        f"Rpd {cathode} bp 100meg",
        "",
        "* reference current sink",
        "* 10 uA that fades out below 0.3 V like a real sink, so a slow supply ramp never drives iref",
        "* negative; an ideal source or a diode clamp stalls the transient there.",
        f"Biref iref vss I = {SINK}",
        "Rref iref vss 10meg",
        "Cref iref vss 1p",
        "",
        "* trim pins",
    ]
    if code_params:
        lines += [f".param code_bit{bit}={bits[bit]}" for bit in range(TRIM_BITS)]
    for bit in range(TRIM_BITS):
        lines += [
            f"Vtrim{bit} trim{bit}_drive vss {{vdd*code_bit{bit}}}",
            f"Rtrim{bit} trim{bit}_drive trim{bit} 1k",
        ]
    lines += [
        "",
        "* next stage",
        "Cload bp vss 1p",
    ]
    return "\n".join(lines) + "\n"
