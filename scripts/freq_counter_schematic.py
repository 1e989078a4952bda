#!/usr/bin/env python3
"""Frequency counter schematic"""
import sys
from pathlib import Path

BITS = 12
TOGGLES = 10
OUTPUT = Path(__file__).resolve().parent.parent / "cells" / "freq_counter.sch"
DIFFUSION = ('ad="expr(\'int((@nf + 1)/2) * @W / @nf * 0.29\')" pd="expr(\'2*int((@nf + 1)/2) * (@W / @nf + 0.29)\')" '
             'as="expr(\'int((@nf + 2)/2) * @W / @nf * 0.29\')" ps="expr(\'2*int((@nf + 2)/2) * (@W / @nf + 0.29)\')" '
             'nrd="expr(\'0.29 / @W \')" nrs="expr(\'0.29 / @W \')" sa=0 sb=0 sd=0')

# Widths of the two fastest stages, then of the rest. A carry that rises or falls faster at rest than in evaluation
# shortens the pulse at every stage, so the rest device is the weaker one.
FAST = {"n": 0.84, "p": 1.26, "carry_n": 0.84, "carry_p": 1.26, "rest_n": 0.42, "rest_p": 0.84}
SLOW = {"n": 0.42, "p": 0.84, "carry_n": 0.84, "carry_p": 1.26, "rest_n": 0.42, "rest_p": 0.42}
KEEPER_LENGTH = 1.0


class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0
        self.devices = 0

    def text(self, x, y, words, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net, flip=1):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def fet(self, x, y, name, kind, width, drain, gate, source, note, length=0.15):
        model = "nfet_01v8" if kind == "n" else "pfet_01v8"
        body = "vss" if kind == "n" else "vdd"
        self.devices += 1
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={length} W={width} nf=1 mult=1 "
                          f"{DIFFUSION} model={model} spiceprefix=X}}")
        top, bottom = (drain, source) if kind == "n" else (source, drain)
        self.label(x + 20, y - 30, top)
        self.label(x - 20, y, gate, 0)
        self.label(x + 20, y + 30, bottom)
        self.label(x + 20, y, body)
        if note:
            self.text(x + 40, y - 70, note, 0.15)


def clock_of(bit):
    return "gclk" if bit == 0 else f"carry{bit - 1}"


def falling_stage(sheet, bit, y, notes):
    """TSPC toggle on the falling clock edge, resting with its clock high."""
    clock, count, inverse, carry = clock_of(bit), f"count{bit}", f"inverse{bit}", f"carry{bit}"
    a, b, c = f"a{bit}", f"b{bit}", f"c{bit}"
    size = FAST if bit < 2 else SLOW
    n, p = size["n"], size["p"]
    sheet.text(-40, y - 120, f"bit {bit}, falling edge of {clock}", 0.3)
    sheet.fet(0, y, f"MP{bit}A", "p", p, inverse, count, "vdd", notes and "W: raises inverse as soon as the bit falls")
    sheet.fet(260, y, f"MN{bit}A", "n", n, inverse, clock, a,
              notes and "clock switch next to inverse, which floats high while the clock is low")
    sheet.fet(520, y, f"MN{bit}B", "n", n, a, count, "vss", notes and "W: two in series")
    sheet.fet(780, y, f"MN{bit}C", "n", size["rest_n"], carry, clock, "vss",
              notes and "W: discharges carry, the next clock, at rest, no faster than MP1B and MP1C raise it")
    sheet.fet(1040, y, f"MP{bit}B", "p", size["carry_p"], carry, inverse, b,
              notes and "W: raises carry through two PMOS in series")
    sheet.fet(1300, y, f"MP{bit}C", "p", size["carry_p"], b, clock, "vdd", notes and "W: as MP1B")
    sheet.fet(1560, y, f"MN{bit}D", "n", n, count, carry, "vss", notes and "W: pulls the bit low in one gate delay")
    sheet.fet(1820, y, f"MP{bit}D", "p", p, count, clock, c, notes and "clock switch next to the output")
    sheet.fet(2080, y, f"MP{bit}E", "p", p, c, carry, "vdd", notes and "W: as MP1D")
    sheet.fet(2340, y, f"MP{bit}F", "p", 0.42, count, inverse, c, notes and "keeper for 1 at rest, minimum")
    sheet.fet(2600, y, f"MN{bit}F", "n", 0.42, count, a, "vss",
              notes and "keeper for 0 at rest. L: its gate a floats near vdd - Vt once the clock falls, so MP1D and "
              "MP1E must overpower it", KEEPER_LENGTH)
    sheet.fet(2860, y, f"MN{bit}G", "n", n, count, "count_clear", "vss", notes and "clear. W: as MN1D")


def rising_stage(sheet, bit, y, notes):
    """TSPC toggle on the rising clock edge, resting with its clock low. Its bit is the first stage's output."""
    clock, count, inverse, carry = clock_of(bit), f"count{bit}", f"inverse{bit}", f"carry{bit}"
    a, b, c = f"a{bit}", f"b{bit}", f"c{bit}"
    size = FAST if bit < 2 else SLOW
    n, p = size["n"], size["p"]
    sheet.text(-40, y - 120, f"bit {bit}, rising edge of {clock}", 0.3)
    sheet.fet(0, y, f"MN{bit}A", "n", n, count, inverse, "vss", notes and "W: pulls count low as soon as inverse rises")
    sheet.fet(260, y, f"MP{bit}A", "p", p, count, clock, a,
              notes and "clock switch next to count, which floats low while the clock is high")
    sheet.fet(520, y, f"MP{bit}B", "p", p, a, inverse, "vdd", notes and "W: raises count within the rest phase")
    sheet.fet(780, y, f"MP{bit}C", "p", size["rest_p"], carry, clock, "vdd",
              notes and "W: precharges carry, the next clock, at rest, no faster than MN0B and MN0C discharge it")
    sheet.fet(1040, y, f"MN{bit}B", "n", size["carry_n"], carry, count, b, notes and "W: two NMOS in series")
    sheet.fet(1300, y, f"MN{bit}C", "n", size["carry_n"], b, clock, "vss", notes and "W: as MN0B")
    sheet.fet(1560, y, f"MP{bit}D", "p", p, inverse, carry, "vdd", notes and "W: raises inverse in one gate delay")
    sheet.fet(1820, y, f"MN{bit}D", "n", n, inverse, clock, c, notes and "clock switch next to inverse")
    sheet.fet(2080, y, f"MN{bit}E", "n", n, c, carry, "vss", notes and "W: as MN0D")
    sheet.fet(2340, y, f"MN{bit}F", "n", 0.42, inverse, count, c, notes and "keeper for 0 at rest, minimum")
    sheet.fet(2600, y, f"MP{bit}F", "p", 0.42, inverse, a, "vdd",
              notes and "keeper for 1 at rest. Even with its gate a at 0 V, MN0D and MN0E pull inverse below a "
              "fifth of vdd", 0.3)
    sheet.fet(2860, y, f"MN{bit}G", "n", n, a, "count_clear", "vss",
              notes and "clear on a, which turns MP0F on and pulls count down through MP0A. W: beats MP0B")


def latch_bit(sheet, bit, y):
    """Static latch that the carry of the bit below sets, exact while the count stays below 2048."""
    count, inverse, carry = f"count{bit}", f"inverse{bit}", clock_of(bit)
    sheet.text(-40, y - 120, f"bit {bit}, latch set by the high pulse on {carry}", 0.3)
    sheet.fet(0, y, f"MP{bit}A", "p", 0.42, inverse, count, "vdd", "long, so that the set overcomes it", KEEPER_LENGTH)
    sheet.fet(260, y, f"MN{bit}A", "n", 0.42, inverse, count, "count_clear",
              "minimum. Source on count_clear, so a clear lifts inverse and resets the latch")
    sheet.fet(520, y, f"MP{bit}B", "p", 0.42, count, inverse, "vdd", "long, so that the clear overcomes it", KEEPER_LENGTH)
    sheet.fet(780, y, f"MN{bit}B", "n", 0.42, count, inverse, "vss", "minimum")
    sheet.fet(1040, y, f"MN{bit}C", "n", 0.84, inverse, carry, "vss", "set. W: flips the latch within the carry pulse")


def main():
    sheet = Sheet()
    sheet.lines += ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    sheet.text(-400, -700, "Frequency counter", 0.4)
    sheet.text(-400, -640, "Generated by scripts/freq_counter_schematic.py, which is the file to edit.", 0.25)
    sheet.text(-400, -610, "Ripple counter of TSPC toggle stages, rising-edge on even bits and falling-edge on odd bits. "
               "Each stage is clocked by the carry of the one below, a pulse away from its rest level.", 0.25)
    sheet.text(-400, -580, "At rest every node of a stage is driven, so the count holds once the window has closed. "
               "Bit 10 is a latch that the carry of bit 9 sets and bit 11 is tied low, which is exact below 2048 counts "
               "(3.2 GHz).", 0.25)
    ports = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "ps_out"), ("ipin", "count_window"), ("ipin", "count_clear")]
    ports += [("opin", f"count{bit}") for bit in reversed(range(BITS))]
    for index, (kind, name) in enumerate(ports):
        sheet.lines.append(f"C {{devices/{kind}.sym}} -400 {-500 + 30 * index} 0 0 {{name=p{index + 1} lab={name}}}")

    # Window sample on the rising edge of ps_out, inverted (sample_b = not count_window)
    y = 300
    sheet.text(-40, y - 120, "window sample, rising-edge TSPC flop on ps_out", 0.3)
    sheet.fet(0, y, "MPS1", "p", 0.84, "sa", "count_window", "vdd", "W: small, count_window changes once per search step")
    sheet.fet(260, y, "MPS2", "p", 0.84, "xs", "ps_out", "sa", "clock switch next to xs")
    sheet.fet(520, y, "MNS1", "n", 0.42, "xs", "count_window", "vss", "minimum")
    sheet.fet(780, y, "MPS3", "p", 0.84, "ys", "ps_out", "vdd", "W: precharges ys within half a period at ss")
    sheet.fet(1040, y, "MNS2", "n", 0.84, "ys", "xs", "es", "W: two in series")
    sheet.fet(1300, y, "MNS3", "n", 0.84, "es", "ps_out", "vss", "W: as MNS2")
    sheet.fet(1560, y, "MPS4", "p", 1.26, "sample_b", "ys", "vdd", "W: the sample settles early in the high phase")
    sheet.fet(1820, y, "MNS4", "n", 0.84, "sample_b", "ps_out", "fs", "clock switch next to the output")
    sheet.fet(2080, y, "MNS5", "n", 0.84, "fs", "ys", "vss", "W: as MNS4")
    sheet.fet(2340, y, "MPS5", "p", 0.42, "sample_b", "gclk", "vdd",
              "keeper: holds sample_b high while gclk is low, so a stopped ps_out cannot open the gate", KEEPER_LENGTH)

    # Gate: gclk = nor(ps_out, sample_b)
    y = 600
    sheet.text(-40, y - 120, "clock gate, gclk = nor(ps_out, sample_b)", 0.3)
    sheet.fet(0, y, "MPG1", "p", 2.5, "ga", "sample_b", "vdd", "W: two PMOS in series drive bit 0's four clock gates")
    sheet.fet(260, y, "MPG2", "p", 2.5, "gclk", "ps_out", "ga", "W: as MPG1")
    sheet.fet(520, y, "MNG1", "n", 0.84, "gclk", "ps_out", "vss", "W: pulls gclk low at the rising edge of ps_out")
    sheet.fet(780, y, "MNG2", "n", 0.84, "gclk", "sample_b", "vss", "W: as MNG1")

    # Toggle stages, the latch and the tie
    for bit in range(TOGGLES):
        stage = rising_stage if bit % 2 == 0 else falling_stage
        stage(sheet, bit, 900 + 300 * bit, bit < 2)
    latch_bit(sheet, TOGGLES, 900 + 300 * TOGGLES)
    sheet.fet(0, 900 + 300 * (TOGGLES + 1), f"MN{BITS - 1}A", "n", 0.42, f"count{BITS - 1}", "vdd", "vss",
              "tie low, minimum")

    OUTPUT.write_text("\n".join(sheet.lines) + "\n")
    print(f"wrote {OUTPUT}, {sheet.devices} transistors")


if __name__ == "__main__":
    sys.exit(main())
