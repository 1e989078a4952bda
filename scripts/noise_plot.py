#!/usr/bin/env python3
"""Phase noise by source"""
import argparse
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "nicfracn.sim.noise" / "spec" / "noise" / "tt"
WIDTH, HEIGHT = 760, 470
LEFT, RIGHT, TOP, BOTTOM = 70, 190, 50, 70
LEVELS = (-180.0, -60.0)
COLOURS = {"oscillator": "#1f5fa8", "pump": "#c0392b", "filter": "#27864a", "divider": "#8e44ad",
           "retimer_pfd": "#d68910", "output_buffer": "#5d6d7e", "total": "#000000",
           "oscillator_free_running": "#1f5fa8"}
LABELS = {"oscillator": "oscillator", "pump": "pump, bias, amplifier", "filter": "filter resistors",
          "divider": "divider clock", "retimer_pfd": "retimer and PFD", "output_buffer": "output buffer",
          "total": "total", "oscillator_free_running": "oscillator, loop open"}


def read_table(path):
    """Columns of the bench's noise_by_source.csv, in rad^2/Hz."""
    if not path.is_file():
        raise SystemExit(f"no table {path}: run the noise bench first")
    lines = path.read_text().splitlines()
    names = lines[0].split(",")
    try:
        data = np.loadtxt(lines[1:], delimiter=",", ndmin=2)
    except ValueError as error:
        raise SystemExit(f"{path}: unreadable ({error})") from None
    if names[0] != "frequency_hz" or data.shape[1] != len(names) or data.shape[0] < 10:
        raise SystemExit(f"{path}: not the noise bench's table")
    if not np.all(np.isfinite(data)) or np.any(data[:, 1:] < 0):
        raise SystemExit(f"{path}: values are not finite, positive densities")
    return {name: data[:, index] for index, name in enumerate(names)}


def figure(log, name):
    for line in log.splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip() == name:
            return float(words[1])
    raise SystemExit(f"the run's log prints no {name}")


def svg(table, caption, jitter):
    def x(frequency):
        low, high = math.log10(table["frequency_hz"][0]), math.log10(table["frequency_hz"][-1])
        return LEFT + (math.log10(frequency) - low) / (high - low) * (WIDTH - LEFT - RIGHT)

    def y(level):
        level = min(max(level, LEVELS[0]), LEVELS[1])
        return TOP + (LEVELS[1] - level) / (LEVELS[1] - LEVELS[0]) * (HEIGHT - TOP - BOTTOM)

    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" '
             'font-family="DejaVu Sans" font-size="12">',
             f'<rect width="{WIDTH}" height="{HEIGHT}" fill="white"/>']

    # Draw the grid and axes
    for decade in range(4, 8):
        for step in range(1, 10):
            frequency = step * 10 ** decade
            if table["frequency_hz"][0] <= frequency <= table["frequency_hz"][-1]:
                shade = "#bbbbbb" if step == 1 else "#eeeeee"
                parts.append(f'<line x1="{x(frequency):.1f}" y1="{TOP}" x2="{x(frequency):.1f}" '
                             f'y2="{HEIGHT - BOTTOM}" stroke="{shade}"/>')
                if step == 1:
                    label = {4: "10 kHz", 5: "100 kHz", 6: "1 MHz", 7: "10 MHz"}[decade]
                    parts.append(f'<text x="{x(frequency):.1f}" y="{HEIGHT - BOTTOM + 16}" '
                                 f'text-anchor="middle">{label}</text>')
    for level in range(int(LEVELS[0]), int(LEVELS[1]) + 1, 20):
        parts.append(f'<line x1="{LEFT}" y1="{y(level):.1f}" x2="{WIDTH - RIGHT}" y2="{y(level):.1f}" stroke="#dddddd"/>')
        parts.append(f'<text x="{LEFT - 6}" y="{y(level) + 4:.1f}" text-anchor="end">{level}</text>')
    parts.append(f'<rect x="{LEFT}" y="{TOP}" width="{WIDTH - LEFT - RIGHT}" height="{HEIGHT - TOP - BOTTOM}" '
                 'fill="none" stroke="black"/>')
    parts.append(f'<text x="{(LEFT + WIDTH - RIGHT) / 2}" y="{HEIGHT - BOTTOM + 36}" text-anchor="middle">'
                 'offset from the carrier</text>')
    parts.append(f'<text x="18" y="{(TOP + HEIGHT - BOTTOM) / 2}" text-anchor="middle" '
                 f'transform="rotate(-90 18 {(TOP + HEIGHT - BOTTOM) / 2})">L(f), dBc/Hz</text>')
    parts.append(f'<text x="{LEFT}" y="22" font-size="14">Phase noise at the output by source, N = 24.46, '
                 f'estimate: {jitter:.3f} ps rms, 10 kHz to 50 MHz</text>')
    parts.append(f'<text x="{LEFT}" y="{HEIGHT - 10}" font-size="10">{caption}</text>')

    # Draw one line a source
    names = [name for name in COLOURS if name in table]
    for row, name in enumerate(names):
        level = 10 * np.log10(np.maximum(table[name], 1e-40) / 2)
        points = " ".join(f"{x(f):.1f},{y(v):.1f}" for f, v in zip(table["frequency_hz"], level))
        dash = ' stroke-dasharray="6,4"' if name == "oscillator_free_running" else ""
        weight = 2.2 if name == "total" else 1.5
        parts.append(f'<polyline points="{points}" fill="none" stroke="{COLOURS[name]}" '
                     f'stroke-width="{weight}"{dash}/>')
        key = TOP + 14 + 20 * row
        parts.append(f'<line x1="{WIDTH - RIGHT + 12}" y1="{key}" x2="{WIDTH - RIGHT + 36}" y2="{key}" '
                     f'stroke="{COLOURS[name]}" stroke-width="{weight}"{dash}/>')
        parts.append(f'<text x="{WIDTH - RIGHT + 42}" y="{key + 4}">{LABELS[name]}</text>')
    return "\n".join(parts + ["</svg>"]) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Plot the noise bench's phase noise by source into a PNG")
    parser.add_argument("--run", type=Path, default=RUN, help="corner folder of a noise bench run")
    parser.add_argument("--label", required=True, help="the run's command, corner and commit, printed under the plot")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "noise_by_source.png")
    arguments = parser.parse_args()
    tool = shutil.which("magick") or shutil.which("convert")
    if tool is None:
        raise SystemExit("ImageMagick (magick or convert) is needed to turn the SVG into a PNG")

    print(f"reading {arguments.run}", flush=True)
    table = read_table(arguments.run / "noise_by_source.csv")
    jitter = figure((arguments.run / "command.log").read_text(), "jitter_rms_ps")
    caption = f"Generated by scripts/noise_plot.py from {arguments.label}. Estimate from .noise and the ISF, not a noise simulation."
    svg_path = arguments.output.with_suffix(".svg.tmp")
    svg_path.write_text(svg(table, caption, jitter))

    print(f"writing {arguments.output}", flush=True)
    subprocess.run([tool, f"svg:{svg_path}", "-strip", "-colors", "64", f"png8:{arguments.output}"], check=True)
    svg_path.unlink()
    print(f"  {arguments.output.stat().st_size / 1024:.1f} kB", flush=True)


if __name__ == "__main__":
    sys.exit(main())
