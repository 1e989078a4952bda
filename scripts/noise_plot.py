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
WIDTH, HEIGHT = 820, 480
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


def mvg(table, caption, jitter):
    """ImageMagick draw commands for the plot."""
    def x(frequency):
        low, high = math.log10(table["frequency_hz"][0]), math.log10(table["frequency_hz"][-1])
        return LEFT + (math.log10(frequency) - low) / (high - low) * (WIDTH - LEFT - RIGHT)

    def y(level):
        level = min(max(level, LEVELS[0]), LEVELS[1])
        return TOP + (LEVELS[1] - level) / (LEVELS[1] - LEVELS[0]) * (HEIGHT - TOP - BOTTOM)

    def text(px, py, words, anchor="start", size=12):
        words = words.replace("'", "")
        return [f"text-anchor {anchor}", f"font-size {size}", f"text {px:.1f},{py:.1f} '{words}'"]

    lines = ["fill none", "stroke-width 1"]

    # Draw the grid and axes
    for decade in range(4, 8):
        for step in range(1, 10):
            frequency = step * 10 ** decade
            if table["frequency_hz"][0] <= frequency <= table["frequency_hz"][-1]:
                lines += [f"stroke '{'#bbbbbb' if step == 1 else '#eeeeee'}'",
                          f"line {x(frequency):.1f},{TOP} {x(frequency):.1f},{HEIGHT - BOTTOM}"]
    for level in range(int(LEVELS[0]), int(LEVELS[1]) + 1, 20):
        lines += ["stroke '#dddddd'", f"line {LEFT},{y(level):.1f} {WIDTH - RIGHT},{y(level):.1f}"]
    lines += ["stroke black", f"rectangle {LEFT},{TOP} {WIDTH - RIGHT},{HEIGHT - BOTTOM}"]
    lines += ["stroke none", "fill black"]
    for decade, label in ((4, "10 kHz"), (5, "100 kHz"), (6, "1 MHz"), (7, "10 MHz")):
        lines += text(x(10 ** decade), HEIGHT - BOTTOM + 16, label, "middle")
    for level in range(int(LEVELS[0]), int(LEVELS[1]) + 1, 20):
        lines += text(LEFT - 6, y(level) + 4, str(level), "end")
    lines += text((LEFT + WIDTH - RIGHT) / 2, HEIGHT - BOTTOM + 36, "offset from the carrier", "middle")
    lines += text(LEFT - 50, TOP - 10, "L(f), dBc/Hz")
    lines += text(LEFT, 22, f"Phase noise at the output by source, N = 24.46, estimate {jitter:.3f} ps rms from 10 kHz "
                            "to 50 MHz", size=14)
    lines += text(LEFT - 50, HEIGHT - 22, caption[0], size=10)
    lines += text(LEFT - 50, HEIGHT - 8, caption[1], size=10)

    # Draw one line a source
    names = [name for name in COLOURS if name in table]
    for row, name in enumerate(names):
        level = 10 * np.log10(np.maximum(table[name], 1e-40) / 2)
        points = " ".join(f"{x(f):.1f},{y(v):.1f}" for f, v in zip(table["frequency_hz"], level))
        dash = "stroke-dasharray 6 4" if name == "oscillator_free_running" else "stroke-dasharray none"
        weight = 2.2 if name == "total" else 1.5
        key = TOP + 14 + 20 * row
        lines += ["fill none", f"stroke '{COLOURS[name]}'", f"stroke-width {weight}", dash, f"polyline {points}",
                  f"line {WIDTH - RIGHT + 12},{key} {WIDTH - RIGHT + 36},{key}", "stroke none", "fill black"]
        lines += text(WIDTH - RIGHT + 42, key + 4, LABELS[name])
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Plot the noise bench's phase noise by source into a PNG")
    parser.add_argument("--run", type=Path, default=RUN, help="corner folder of a noise bench run")
    parser.add_argument("--label", required=True, help="the run's command, corner and commit, printed under the plot")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "noise_by_source.png")
    arguments = parser.parse_args()
    tool = shutil.which("magick") or shutil.which("convert")
    if tool is None:
        raise SystemExit("ImageMagick (magick or convert) is needed to draw the PNG")

    print(f"reading {arguments.run}", flush=True)
    table = read_table(arguments.run / "noise_by_source.csv")
    jitter = figure((arguments.run / "command.log").read_text(), "jitter_rms_ps")
    caption = ("Generated by scripts/noise_plot.py, an estimate from .noise and the impulse sensitivity, not a noise "
               "simulation. Curves clipped at -60 and -180 dBc/Hz.", f"Run: {arguments.label}")
    draw = arguments.output.with_suffix(".mvg.tmp")
    draw.write_text(mvg(table, caption, jitter))

    print(f"writing {arguments.output}", flush=True)
    # Pass the commands inline, because the machine's ImageMagick policy refuses to read them from a file
    subprocess.run([tool, "-size", f"{WIDTH}x{HEIGHT}", "xc:white", "-font", "DejaVu-Sans", "-draw", draw.read_text(),
                    "-strip", "-colors", "64", f"png8:{arguments.output}"], check=True)
    draw.unlink()
    print(f"  {arguments.output.stat().st_size / 1024:.1f} kB", flush=True)


if __name__ == "__main__":
    sys.exit(main())
