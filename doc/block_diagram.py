#!/usr/bin/env python3
"""Draws doc/block_diagram.png, the filter's blocks and nets as in spice/bandpass.spice."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Polygon, Rectangle

OUT = Path(__file__).with_name("block_diagram.png")


def ota(axis, x, y, name, cell, flip=False):
    """Triangle pointing right (or left when flipped), inputs on the flat side."""
    width, height = 1.2, 1.2
    if flip:
        points = [(x + width, y - height / 2), (x + width, y + height / 2), (x, y)]
    else:
        points = [(x, y - height / 2), (x, y + height / 2), (x + width, y)]
    axis.add_patch(Polygon(points, closed=True, fill=False, linewidth=1.4))
    base = x + width if flip else x
    sign = -1 if flip else 1
    axis.text(base + sign * 0.12, y + 0.28, "+", ha="center", va="center", fontsize=9)
    axis.text(base + sign * 0.12, y - 0.28, "\u2212", ha="center", va="center", fontsize=9)
    axis.text(x + width / 2, y + 0.85, f"{name}\n{cell}", ha="center", va="bottom", fontsize=8)
    inputs = ((base, y + 0.28), (base, y - 0.28))
    output = (x, y) if flip else (x + width, y)
    return inputs, output


def wire(axis, *points):
    xs, ys = zip(*points)
    axis.plot(xs, ys, color="black", linewidth=1.0)


def dot(axis, x, y):
    axis.plot([x], [y], marker="o", markersize=3.5, color="black")


def capacitor(axis, x, y, label):
    wire(axis, (x, y), (x, y - 0.45))
    wire(axis, (x - 0.3, y - 0.45), (x + 0.3, y - 0.45))
    wire(axis, (x - 0.3, y - 0.6), (x + 0.3, y - 0.6))
    wire(axis, (x, y - 0.6), (x, y - 1.0))
    ground(axis, x, y - 1.0)
    axis.text(x + 0.4, y - 0.52, label, va="center", fontsize=8)


def resistor(axis, x, top, bottom, label):
    zigzag = [(x, top)]
    step = (top - bottom) / 8
    for index in range(1, 8):
        zigzag.append((x + (0.15 if index % 2 else -0.15), top - index * step))
    zigzag.append((x, bottom))
    wire(axis, *zigzag)
    axis.text(x + 0.3, (top + bottom) / 2, label, va="center", fontsize=8)


def ground(axis, x, y):
    for index, half in enumerate((0.25, 0.16, 0.07)):
        wire(axis, (x - half, y - index * 0.08), (x + half, y - index * 0.08))


def draw():
    figure, axis = plt.subplots(figsize=(7.2, 4.2), dpi=100)
    axis.set_xlim(-1.4, 14)
    axis.set_ylim(-1.2, 7.2)
    axis.set_aspect("equal")
    axis.axis("off")

    bp_y, lp_x = 4.0, 11.0

    # photodiode and bp
    axis.add_patch(Rectangle((0.2, 4.9), 1.8, 0.9, fill=False, linewidth=1.0, linestyle="--"))
    axis.text(1.1, 5.35, "photodiode\nfrom vdd, 2 pF", ha="center", va="center", fontsize=7)
    wire(axis, (1.1, 4.9), (1.1, bp_y), (7.2, bp_y))
    axis.text(0.2, bp_y, "bp", ha="right", va="center", fontsize=9, weight="bold")
    wire(axis, (0.3, bp_y), (1.1, bp_y))
    dot(axis, 1.1, bp_y)

    # g1 as a resistor to vref
    (g1_plus, g1_minus), g1_out = ota(axis, 2.6, 6.0, "g1", "ota_resistor")
    wire(axis, g1_plus, (2.2, g1_plus[1]))
    axis.text(2.15, g1_plus[1], "vref", ha="right", va="center", fontsize=7)
    wire(axis, g1_minus, (2.4, g1_minus[1]), (2.4, bp_y))
    dot(axis, 2.4, bp_y)
    wire(axis, g1_out, (4.2, g1_out[1]), (4.2, bp_y))
    dot(axis, 4.2, bp_y)

    # C1
    capacitor(axis, 5.2, bp_y, "C1")
    dot(axis, 5.2, bp_y)

    # g2 from bp to lp
    (g2_plus, g2_minus), g2_out = ota(axis, 7.2, 5.6, "g2", "ota_gyrator")
    wire(axis, (6.6, bp_y), (6.6, g2_plus[1]), g2_plus)
    dot(axis, 6.6, bp_y)
    wire(axis, g2_minus, (6.95, g2_minus[1]))
    axis.text(6.9, g2_minus[1] - 0.05, "vref", ha="right", va="top", fontsize=7)
    wire(axis, g2_out, (lp_x, g2_out[1]), (lp_x, 2.2))

    # g3 from lp back to bp
    (g3_plus, g3_minus), g3_out = ota(axis, 7.8, 2.4, "g3", "ota_gyrator", flip=True)
    wire(axis, g3_minus, (lp_x, g3_minus[1]))
    dot(axis, lp_x, g3_minus[1])
    wire(axis, g3_plus, (9.35, g3_plus[1]))
    axis.text(9.4, g3_plus[1], "vref", ha="left", va="center", fontsize=7)
    wire(axis, g3_out, (7.2, g3_out[1]), (7.2, bp_y))
    dot(axis, 7.2, bp_y)

    # C2 with Rc
    wire(axis, (lp_x, 3.3), (12.6, 3.3))
    dot(axis, lp_x, 3.3)
    axis.text(lp_x + 0.15, 4.4, "lp", ha="left", va="center", fontsize=9, weight="bold")
    resistor(axis, 12.6, 3.3, 2.2, "Rc")
    capacitor(axis, 12.6, 2.2, "C2")

    # bias_trim
    axis.add_patch(Rectangle((0.4, -0.9), 4.6, 1.6, fill=False, linewidth=1.4))
    axis.text(2.7, 0.15, "bias_trim", ha="center", va="center", fontsize=9, weight="bold")
    axis.text(2.7, -0.45, "Gm lock on R_REF, 4-bit DAC, vref", ha="center", va="center", fontsize=7)
    wire(axis, (0.0, 0.2), (0.4, 0.2))
    axis.text(-0.1, 0.2, "iref", ha="right", va="center", fontsize=7)
    wire(axis, (0.0, -0.4), (0.4, -0.4))
    axis.text(-0.1, -0.4, "trim0..3", ha="right", va="center", fontsize=7)
    wire(axis, (5.0, -0.1), (6.2, -0.1))
    axis.text(6.3, -0.1, "vref, vtail, vcasn, vcasp to every OTA", ha="left", va="center", fontsize=7)

    figure.tight_layout()
    figure.savefig(OUT, dpi=100)
    plt.close(figure)


if __name__ == "__main__":
    draw()
    sys.exit(0)
