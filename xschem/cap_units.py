#!/usr/bin/env python3
"""Type out xschem/cap_array.cir: C1 and C2 as separate equal cap_cmim units."""
from pathlib import Path

UNIT = "w=31u l=31u"
# Each node needs 32.8 pF in all. bp already carries the photodiode's 2 pF, the 1 pF load and
# about 0.8 pF of OTA and wiring, lp only about 0.5 pF, hence 20 and 22 units.
UNITS = {"c1": ("bp", 20), "c2": ("lpc", 22)}
# Q is centred by the 26:7 finger ratio, and the drawn gyrator's lag of about 0.4 degrees an OTA
# adds a little more. A resistor in series with C2 gives back g2 g3 R of damping.
LEAD = "XRc lp lpc vss rppd w=45u l=10u b=0 m=1 ; 59 Ohm of phase lead for the drawn gyrator"

lines = [
    "* cap_array: typed out by xschem/cap_units.py, edit that script",
    ".subckt cap_array bp lp vss",
]
for group, (net, count) in UNITS.items():
    lines.append(f"* {group} on {net}, {count} units of 1.45 pF")
    for index in range(count):
        note = "; 31 um square, 1.45 pF unit" if index == 0 else ""
        lines.append(f"X{group.upper()}_{index:02d} {net} vss cap_cmim {UNIT} {note}".rstrip())
lines.append(LEAD)
lines.append(".ends")
Path(__file__).with_name("cap_array.cir").write_text("\n".join(lines) + "\n")
