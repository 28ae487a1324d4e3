#!/usr/bin/env python3
"""Draw a schematic to doc/CELL_schematic.png: xschem's SVG export, rasterised by ImageMagick."""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

FOLDER = Path(__file__).resolve().parent
RCFILE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/xschem/xschemrc"
WIDTH = {"bias_trim": 3200}
DENSITY = {"bias_trim": 300}


def inline_styles(svg):
    # ImageMagick's own SVG reader fails on xschem's class styles, so each class is written into its elements
    sheet = re.search(r"<style[^>]*>(.*?)</style>", svg, re.S).group(1)
    classes = {name: " ".join(body.split()) for name, body in re.findall(r"\.(\w+)\s*\{(.*?)\}", sheet, re.S)}
    svg = re.sub(r"<style[^>]*>.*?</style>", "", svg, flags=re.S)
    svg = re.sub(r'class="(\w+)" style="([^"]*)"', lambda m: f'style="{classes[m.group(1)]} {m.group(2)}"', svg)
    svg = re.sub(r'class="(\w+)"', lambda m: f'style="{classes[m.group(1)]}"', svg)
    return svg.replace("<text ", '<text font-family="DejaVu Sans" ')


def draw(cell, out):
    with tempfile.TemporaryDirectory() as scratch:
        svg = Path(scratch) / f"{cell}.svg"
        subprocess.run(["xschem", "-q", "-x", "--rcfile", str(RCFILE), "--tcl", "set dark_colorscheme 0",
                        "--svg", "--plotfile", str(svg), str(FOLDER / f"{cell}.sch")], cwd=FOLDER, check=True)
        if not svg.is_file():
            raise SystemExit(f"xschem wrote no {svg.name}")
        flat = Path(scratch) / f"{cell}_flat.svg"
        flat.write_text(inline_styles(svg.read_text()))
        subprocess.run(["magick", "-density", str(DENSITY.get(cell, 150)), "-font", "DejaVu-Sans", str(flat),
                        "-background", "white", "-flatten", "-trim", "+repage", "-bordercolor", "white",
                        "-border", "20", "-resize", f"{WIDTH.get(cell, 1600)}x", "-colors", "16", "-strip",
                        f"PNG8:{out}"], check=True)


def main(argv):
    for cell in argv[1:] or ["ota_gyrator", "ota_resistor", "bias_trim"]:
        out = FOLDER.parent / "doc" / f"{cell}_schematic.png"
        draw(cell, out)
        print(f"{out.relative_to(FOLDER.parent)}: {out.stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
