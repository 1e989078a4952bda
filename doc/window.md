# Lock window

The lock window (`cells/lock_window.sch`) gives the lock detector one bit a reference cycle, `in_window`, which is 1
when the detector's last UP or DN pulse was short enough for lock. It sits beside the phase detector and watches two
of the detector's outputs, `upb` and `dnb`.

## Design

A kit `nand2_1` of `upb` and `dnb` gives `either`, which is high while UP or DN is on. A kit `clkdlybuf4s50_1`
delays it to `late`. These are the same two cells as the detector's reset path, so the window's delay grows with the
reset overlap over the corners.

The ramp node carries a MIM capacitor (`C_ramp`, 6.75 x 6.75 um). A weak PMOS holds it at vdd while `either` is low.
From `late` rising until `either` falls, two NMOS switches in series connect it to a 20 uA sink, which mirrors the
current that the bias cell sources into `ib`. An inverter turns the ramp into `long` when it falls through the
inverter's threshold. A pulse therefore reads out of window when it outlasts the replica delay plus the ramp time.
Because the ramp starts on the delayed pulse and stops on the undelayed one, the replica delay adds to the window
rather than cancelling out.

Two NOR gates remember whether the current pulse tripped the ramp. `seen` clears when a pulse starts and is set
after the pulse if `long` fired during it. The output gate then works as follows:

- While a pulse is on, `in_window` floats and holds the previous cycle's bit, unless `long` fires, which pulls it
  low at once.
- When a pulse ends without tripping the ramp, `in_window` is pulled high.
- After a pulse that tripped the ramp, `seen` holds `in_window` low until the next pulse ends.

The bit therefore changes only when a pulse ends or when the ramp trips. The logic samples it on the rising edge of
`ref_clk` and gets the result of the pulse before that edge, even when the next divider edge comes first and starts
a new pulse. A long pulse is reported as soon as the ramp trips, and a pulse that never ends (no divider edge)
holds the bit low.

Note that the weak PMOS recharges the ramp more slowly than `seen` latches, so `long` is still valid when the NOR
pair reads it at the end of a long pulse. Do not make it stronger.

| Port | Dir | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V supply, ground |
| upb | in | detector's UP output, inverted (one nand2_1 input, 2.3 fF) |
| dnb | in | detector's DN output, inverted (one nand2_1 input, 2.3 fF) |
| ib | in | 20 uA from the bias cell's `ib_win` into an NMOS diode |
| in_window | out | 1 when the last UP or DN pulse was within the window |

The loads on `upb` and `dnb` are the A and B inputs of the same `nand2_1`, 2.315 and 2.324 fF in the kit's typical
Liberty file, and `spice/pll.spice` adds 2 fF of wire to each tap and 10 fF to `in_window`. The cell holds 33
devices: 20 transistors of its own, one MIM capacitor, and the 12 transistors of the two kit cells.

## Window over the corners

In fractional mode the reference leads the divider by about 1.27 ns (the offset current), and the modulator adds
up to 0.86 ns. Every reference lead up to 2.13 ns must therefore read in window, with margin for the sensing. The
window's delay must stay within 4 ns at ss_hot.

The figures below come from `signoff sim signoff/nicfracn.toml window --corner CORNER` on the schematics of the
bias cell, the detector, the pump and the window, one run a corner. The bisection resolves the lead to 20 ps, and the
first lead read out of window is 20 ps above the one in the table.

| Figure | tt | ss_hot | ff_cold | Meaning |
|---|---|---|---|---|
| window_lead_ns | 2.988 | 2.383 | 3.047 | largest reference lead read in window |
| window_delay_ns | 3.898 | 3.640 | 3.738 | latest end of UP after its reference edge read in window |
| window_up_pulse_ns | 3.249 | 2.779 | 3.200 | longest UP pulse read in window |
| window_decision_ns | 5.000 | 5.191 | 4.394 | reference edge to `in_window` falling on a long UP pulse |
| window_decision_dn_ns | 5.065 | 5.100 | 4.512 | divider edge to `in_window` falling on a long DN pulse |
| window_power_uw | 12.06 | 12.24 | 12.67 | supply power of the window with pulses in window |

The smallest lead is at ss_hot, 2.383 ns against the 2.13 ns needed, and the largest window delay is 3.898 ns at tt.
At ss_hot the delay is 3.640 ns against 4 ns. The longest UP pulse in lock at ss_hot is about 2.53 ns (the 2.13 ns
lead plus the 0.40 ns that UP lasts beyond its lead there), against 2.779 ns read in window.

window_delay is where the window samples UP in effect, and it is the value for the model's `window_delay`. The bit
itself falls 0.7 to 1.6 ns later (window_decision), once the ramp has passed the sense inverter's threshold, and
well before the next reference edge.

## Testbench window

`benches/window.py` drives the detector as the pump bench does: reference and divider edges from 100 ps sources
through 50 ohm and a kit `buf_2`, 5 fF of wire on each detector output, and the charge pump as the detector's load
with its output and dummy node held at half the supply. The bias cell feeds the pump and the window. A kit
`dfxtp_1` clocked by the reference reads `in_window` as the logic does. The divider is high for 1.6 ns, one
prescaler cycle, as `div_clk` is. The detector's flops start low.

Each run has two pulses with the same lead. The first sets the window's state, and the second is measured. The bit
is read at the third reference edge. A bisection over the lead from 0 to 5 ns in eight steps (20 ps) finds the
largest lead that reads in window. Two more runs put a 6 ns UP pulse and then a 6 ns DN pulse after a pulse in
window, measure when `in_window` falls, and check that both read out of window. The bench fails if either reads in
window, if the lead at 0 reads out or the lead at 5 ns reads in.

`measure(env, workdir)` returns the figures in seconds and watts, so that another bench can run the same
measurement. It connects each cell by port name, ties a detector reset input (a port named like rst or reset) to
vdd, and refuses any other port that it does not know. The measurement functions are tested in
`tests/test_window.py`.

You run it with `signoff sim signoff/nicfracn.toml window --corner tt`. A run takes about 3 minutes on one thread.

## Crossings

The window fails at two crossings of the corners. These runs used `measure()` outside signoff, with hand-written
headers in the form that signoff writes (the kit's corner files, temperature and supply), on the same netlists.

| Crossing | Transistors, passives, supply, temperature | Result |
|---|---|---|
| ff_hot | ff, low, 1.71 V, 125 C | largest lead in window 1.445 ns, against 2.13 ns needed |
| ss_cold | ss, high, 1.71 V, -40 C | a 6 ns UP pulse after a pulse in window reads in window |

The ramp current is the bias cell's, which is proportional to absolute temperature over the poly resistor. The
signoff corners pair a hot die with high resistors and a cold die with low ones, so the current stays within 20 to
21 uA there. At the crossings it runs from about 14 uA (ss_cold) to 28 uA (ff_hot), and the ramp time follows it.
At ff_hot most fractional-mode cycles in lock would read out of window, so lock would not be asserted, and at
ss_cold the lock detector would accept phase errors of 6 ns. The window needs a ramp current that does not follow temperature, or a delay referred to the reference
period. This is not fixed yet.

## Limits

The window's state before the first pulse after power-up is undefined, so the first bit after the pump is enabled
must not be counted. The weak recharge of the ramp leaves it short of vdd for a few nanoseconds after a long pulse,
so the pulse after a long one sees a slightly narrower window. At ss_cold this effect is large, which is why a
5 ns pulse there read out of window during the search while a 6 ns pulse after a pulse in window did not. Only the
UP side is searched. The DN side is checked with one long pulse and its decision time.
