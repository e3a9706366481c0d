#!/usr/bin/env python3
"""Render a leaf-cell schematic to a PNG for the datasheet.

Usage: python3 xschem/render.py xschem/CELL.sch OUT.png [WIDTH]

xschem writes the sheet as SVG in batch mode; ImageMagick ignores the SVG's
CSS classes, so each class's style is copied onto its elements, the strokes
are thickened, and the symbol texts that batch mode leaves unevaluated (the
kit's value formulas) are dropped before the conversion.
"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

STROKE_WIDTH = 1.4
# texts that batch mode prints as formulas, not values
UNEVALUATED = re.compile(r"[@{}]|expr_eng")


class RenderError(Exception):
    pass


def write_svg(schematic, svg):
    rcfile = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/xschem/xschemrc"
    Path(os.environ["HOME"], ".xschem").mkdir(parents=True, exist_ok=True)
    command = [
        "xschem", "-q", "-x", "--rcfile", str(rcfile),
        "--tcl", "set dark_colorscheme 0; set svg_font_name {DejaVu Sans}; set undo_type memory",
        "--svg", "--plotfile", str(svg), schematic.name,
    ]
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(command, cwd=schematic.parent, env=environment,
                            capture_output=True, text=True, timeout=120)
    if result.returncode != 0 or not svg.is_file() or svg.stat().st_size == 0:
        raise RenderError(f"xschem wrote no SVG for {schematic}:\n{result.stdout}{result.stderr}")


def inline_styles(text):
    """Copy each .lN class's style onto its elements and drop the unevaluated texts."""
    styles = {}
    for name, body in re.findall(r"\.(l\d+)\{([^}]*)\}", text):
        body = re.sub(r"stroke-width:\s*[\d.]+", f"stroke-width: {STROKE_WIDTH}", body)
        styles[name] = " ".join(body.split())
    if not styles:
        raise RenderError("the SVG has no layer styles")

    def styled(match):
        style = styles.get(match.group(1))
        if style is None:
            raise RenderError(f"the SVG uses an undefined class {match.group(1)}")
        extra = match.group(2) or ""
        return f'style="{style} {extra}"'

    text = re.sub(r'class="(l\d+)"(?:\s+style="([^"]*)")?', styled, text)
    text = re.sub(r"<style.*?</style>", "", text, flags=re.S)
    text = text.replace("<text ", '<text font-family="DejaVu Sans" ')
    return re.sub(r"<text[^>]*>([^<]*)</text>\n?",
                  lambda m: "" if UNEVALUATED.search(m.group(1)) else m.group(0), text)


def render(schematic, png, width=1400):
    with tempfile.TemporaryDirectory() as work:
        raw = Path(work) / "raw.svg"
        clean = Path(work) / "clean.svg"
        write_svg(schematic, raw)
        text = raw.read_text()
        clean.write_text(inline_styles(text))
        # rasterise at least as wide as asked, then scale down
        canvas = float(re.search(r'<svg[^>]* width="([\d.]+)"', text).group(1))
        density = max(250, round(96 * 1.5 * width / canvas))
        subprocess.run(["convert", "-density", str(density), "-background", "white", str(clean),
                        "-flatten", "-trim", "+repage", "-resize", f"{width}x{width}>", "-alpha", "off", "-depth", "8", "-colors", "64", str(png)],
                       check=True, timeout=120)


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    try:
        render(Path(sys.argv[1]).resolve(), Path(sys.argv[2]).resolve(), *map(int, sys.argv[3:]))
    except (RenderError, subprocess.SubprocessError, OSError, ValueError) as error:
        sys.exit(f"render.py: {error}")


if __name__ == "__main__":
    main()
