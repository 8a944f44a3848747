"""Phase margin against VIN capacitance

Draws doc/images/phase_margin_vin.png from doc/images/phase_margin_vin.csv,
which holds one loop bench run per row (corner, vdd_v, code, iload_a,
cvin_f, pm_deg, settle_us). The chart is written as SVG and turned into PNG
with ImageMagick's convert, since the project's Python has no plotting
library. Run it from the project's root:

    .venv/bin/python doc/images/phase_margin_vin.py
"""

import csv
import math
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
TABLE = HERE / "phase_margin_vin.csv"
PICTURE = HERE / "phase_margin_vin.png"
COLUMNS = ["corner", "vdd_v", "code", "iload_a", "cvin_f", "pm_deg", "settle_us"]
COLOURS = ["#1f5fa8", "#c0392b", "#2e8b57", "#8e44ad"]

# Chart frame in pixels
WIDTH, HEIGHT = 720, 440
LEFT, RIGHT, TOP, BOTTOM = 80, 200, 30, 60
LOWEST_CAPACITANCE = 1e-12
DECADES = range(-12, -8)


def read_table(path):
    """{(corner, vdd): [(cvin_f, pm_deg)]}, sorted by capacitance; a missing or garbled table stops."""
    if not path.exists():
        sys.exit(f"missing {path}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            sys.exit(f"{path}: columns {reader.fieldnames}, expected {COLUMNS}")
        curves = {}
        for number, row in enumerate(reader, start=2):
            try:
                capacitance, margin = float(row["cvin_f"]), float(row["pm_deg"])
            except (TypeError, ValueError):
                sys.exit(f"{path}, line {number}: no number in {row}")
            if capacitance < 0 or not -180 <= margin <= 180:
                sys.exit(f"{path}, line {number}: out of range {row}")
            curves.setdefault((row["corner"], row["vdd_v"]), []).append((capacitance, margin))
    if not curves:
        sys.exit(f"{path} holds no run")
    return {key: sorted(points) for key, points in curves.items()}


def x_of(capacitance):
    """Pixel column of a capacitance; 0 pF sits on the left edge with 1 pF."""
    decade = math.log10(max(capacitance, LOWEST_CAPACITANCE))
    return LEFT + (decade - DECADES[0]) / (DECADES[-1] - DECADES[0]) * (WIDTH - LEFT - RIGHT)


def y_of(margin):
    return TOP + (90 - margin) / 90 * (HEIGHT - TOP - BOTTOM)


def chart(curves):
    """SVG text of the chart."""
    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" font-family="DejaVu Sans" font-size="13">',
             f'<rect width="{WIDTH}" height="{HEIGHT}" fill="white"/>']

    # Draw the grid and the axis labels
    for decade in DECADES:
        x = x_of(10.0 ** decade)
        parts.append(f'<line x1="{x:.1f}" y1="{TOP}" x2="{x:.1f}" y2="{HEIGHT - BOTTOM}" style="stroke:#cccccc;stroke-width:1"/>')
        label = {-12: "1 pF", -11: "10 pF", -10: "100 pF", -9: "1 nF"}[decade]
        parts.append(f'<text x="{x:.1f}" y="{HEIGHT - BOTTOM + 18}" text-anchor="middle">{label}</text>')
    for margin in range(0, 91, 15):
        y = y_of(margin)
        colour = "#c0392b" if margin == 45 else "#cccccc"
        parts.append(f'<line x1="{LEFT}" y1="{y:.1f}" x2="{WIDTH - RIGHT}" y2="{y:.1f}" style="stroke:{colour};stroke-width:1"/>')
        parts.append(f'<text x="{LEFT - 8}" y="{y + 4:.1f}" text-anchor="end">{margin}</text>')
    parts.append(f'<text x="{(LEFT + WIDTH - RIGHT) / 2:.1f}" y="{HEIGHT - 15}" text-anchor="middle">Capacitance on VIN (0 pF drawn at 1 pF)</text>')
    parts.append(f'<text x="20" y="{(TOP + HEIGHT - BOTTOM) / 2:.1f}" text-anchor="middle" '
                 f'transform="rotate(-90 20 {(TOP + HEIGHT - BOTTOM) / 2:.1f})">Phase margin (degrees)</text>')

    # Draw one curve per corner
    for index, ((corner, vdd), points) in enumerate(sorted(curves.items())):
        colour = COLOURS[index % len(COLOURS)]
        for (c1, m1), (c2, m2) in zip(points, points[1:]):
            parts.append(f'<line x1="{x_of(c1):.1f}" y1="{y_of(m1):.1f}" x2="{x_of(c2):.1f}" y2="{y_of(m2):.1f}" '
                         f'style="stroke:{colour};stroke-width:2"/>')
        for capacitance, margin in points:
            parts.append(f'<circle cx="{x_of(capacitance):.1f}" cy="{y_of(margin):.1f}" r="3" fill="{colour}"/>')
        legend_y = TOP + 20 + 22 * index
        parts.append(f'<line x1="{WIDTH - RIGHT + 15}" y1="{legend_y}" x2="{WIDTH - RIGHT + 40}" y2="{legend_y}" style="stroke:{colour};stroke-width:2"/>')
        parts.append(f'<circle cx="{WIDTH - RIGHT + 27}" cy="{legend_y}" r="4" fill="{colour}"/>')
        parts.append(f'<text x="{WIDTH - RIGHT + 46}" y="{legend_y + 4}">{corner}, {float(vdd):.1f} V</text>')
    parts.append("</svg>")
    return "\n".join(parts)


def main():
    curves = read_table(TABLE)
    print(f"read {sum(len(points) for points in curves.values())} runs of {len(curves)} corners from {TABLE.name}")
    converter = shutil.which("convert")
    if converter is None:
        sys.exit("ImageMagick's convert is not on the PATH")
    svg = PICTURE.with_suffix(".svg")
    svg.write_text(chart(curves))
    result = subprocess.run([converter, str(svg), str(PICTURE)], capture_output=True, text=True)
    svg.unlink()
    if result.returncode != 0 or not PICTURE.exists():
        sys.exit(f"convert failed: {result.stderr}")
    print(f"wrote {PICTURE.name}")


if __name__ == "__main__":
    main()
