# Lock window

The lock window (`cells/lock_window.sch`) gives the lock detector one bit a reference cycle, `in_window`, which is 1
when the detector's last UP or DN pulse was short enough for lock. It sits beside the phase detector and watches two
of the detector's outputs, `upb` and `dnb`.

## Design

A kit `nand2_1` of `upb` and `dnb` gives `either`, which is high while UP or DN is on. A kit `clkdlybuf4s50_1`
delays it to `late`. These are the same two cells as the detector's reset path, so the window's delay grows with the
reset overlap over the corners. Two inverters of L = 1 um (the lag pair) delay `late` once more to `late_delayed`.

The ramp node carries a gate-oxide capacitor (`M_ramp`, an nfet_01v8 of 3 x 3 um, about 75 fF). A weak PMOS holds
it at vdd while `either` is low. From `late_delayed` rising until `either` falls, two NMOS switches in series connect
it to a sink of about 21 uA at tt, which mirrors the current that the bias cell sources into `ib`. An inverter turns the ramp into
`long` when it falls through the inverter's threshold. A pulse therefore reads out of window when it outlasts the
replica delay, the lag pair and the ramp time. Because the ramp starts on the delayed pulse and stops on the
undelayed one, the delays add to the window rather than cancelling out.

The lead that reads in window is the ramp time less what the gates take (the UP pulse runs past the divider edge by
the reset path, and the sensing takes time), so it shrinks where the gates are slow. The ramp current is the bias
cell's flat reference (a gate-source voltage over R1's resistor type, the pump's own reference), so the ramp time
follows R1 times the gate-oxide capacitance and not temperature. Note that the two corners that bound the window,
ss_hot and ss_low, differ only in their passives. The window's delay must stay within 4 ns at ss_hot, which allows
a lead of about 3.0 ns there, while ss_low needs 2.09 ns, so the ramp time may change by at most 1.45 times between
high and low resistors. A ramp on a MIM capacitor changes by 1.62 times (R times C), and 1.29 times on gate oxide.
The lag pair adds gate delay, which is largest at ss, and lets the ramp be shorter, which brings the ratio of the
leads at ss_hot and ss_low down to 1.23.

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
| ib | in | 21 uA at tt from the bias cell's `ib_win` into an NMOS diode, proportional to 1/R1 |
| in_window | out | 1 when the last UP or DN pulse was within the window |

The loads on `upb` and `dnb` are the A and B inputs of the same `nand2_1`, 2.315 and 2.324 fF in the kit's typical
Liberty file, and `spice/pll.spice` adds 2 fF of wire to each tap and 10 fF to `in_window`. The cell holds 37
devices: 24 transistors of its own, the ramp capacitor, and the 12 transistors of the two kit cells.

## Window over the corners

In fractional mode the reference leads the divider by about 1.23 to 1.26 ns (the offset current), and the modulator
adds up to 0.86 ns. Every reference lead up to that sum (lock_lead, 2.08 to 2.11 ns) must therefore read in window,
with margin for the sensing. The window's delay must stay within 4 ns at ss_hot.

The figures below come from bench pump (`benches/pump.py`, which runs `measure()` after its own decks) on the
schematics of the bias cell, the detector, the pump and the window, one main run a corner, with headers built by `header()` in
`scripts/crossings.py` for the signoff corners. The bisection resolves the lead to 20 ps, and the first lead
read out of window is 20 ps above the one in the table. Each run took 5 to 6.5 minutes, of which the window took
about 2.5.

| Figure | tt | ss_hot | ff_cold | Meaning |
|---|---|---|---|---|
| window_lead_ns | 2.891 | 2.969 | 2.656 | largest reference lead read in window |
| lock_lead_ns | 2.099 | 2.080 | 2.111 | longest reference lead in lock (offset lead plus 0.86 ns) |
| window_delay_ns | 3.617 | 3.945 | 3.205 | latest end of UP after its reference edge read in window |
| window_up_pulse_ns | 3.444 | 3.725 | 3.075 | longest UP pulse read in window |
| window_decision_ns | 4.133 | 4.737 | 3.530 | reference edge to `in_window` falling on a long UP pulse |
| window_decision_dn_ns | 4.230 | 4.847 | 3.616 | divider edge to `in_window` falling on a long DN pulse |
| window_power_uw | 14.14 | 13.06 | 15.44 | supply power of the window with pulses in window |

The smallest margin over lock_lead is 0.55 ns at ff_cold. At ss_hot the delay is 3.945 ns against 4 ns, which is
the tighter of the two bounds.

window_delay is where the window samples UP in effect. Bench model fits its own `window_delay` on a train of pulses
(doc/model.md), which puts the edge within 3 ps of this bench at tt and ff_cold and 23 ps earlier at ss_hot. The bit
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

Bench pump runs it at the end of its main run, so you get the figures with `signoff sim signoff/nicfracn.toml pump --corner tt`. The window part takes about 2.5 minutes on one thread.

## Crossings

`make crossings` runs bench pump, and with it the window, at the four crossings of doc/crossings.md, on the same
schematics. Each run took 5.6 to 6.4 minutes.

| Figure | ss_cold | ff_hot | ss_low | ff_high |
|---|---|---|---|---|
| window_lead_ns | 3.164 | 2.500 | 2.422 | 3.418 |
| lock_lead_ns | 2.088 | 2.104 | 2.088 | 2.104 |
| window_delay_ns | 4.101 | 3.231 | 3.401 | 3.965 |
| window_up_pulse_ns | 3.885 | 3.051 | 3.177 | 3.837 |
| window_decision_ns | 5.114 | 3.638 | 4.034 | 4.357 |
| window_decision_dn_ns | 5.227 | 3.734 | 4.152 | 4.440 |

Every lead in lock reads in window, with 0.33 ns to spare at ss_low, and 6 ns UP and DN pulses read out of window
everywhere. The 4 ns bound holds at ss_hot only, and ss_cold runs 0.10 ns past it.

With the beta multiplier's current on a MIM capacitor, the window read only 1.70 ns at ff_hot and 1.48 ns at
ss_low, and at ss_cold and ff_high pulses of 5 to 6 ns read in window. That current is proportional to absolute
temperature over the poly resistor, and the signoff corners hide this because they pair a hot die with high
resistors.

## Limits

The window's state before the first pulse after power-up is undefined, so the first bit after the pump is enabled
must not be counted. The weak recharge of the ramp leaves it short of vdd for a few nanoseconds after a long pulse,
so the pulse after a long one sees a slightly narrower window. Only the UP side is searched. The DN side is checked
with one long pulse and its decision time. The margins are small at both ends: 55 ps under the 4 ns bound at
ss_hot and 0.33 ns over the lead in lock at ss_low. Because those two corners differ only in their passives, a
shift of the ramp time moves both margins the same way.
