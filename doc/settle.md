# Settling run, block fits and the linear loop

The settling bench (`benches/settle.py`, bench `settle`) closes the loop from the preset state with the phase
detector, charge pump, pump amplifier, loop filter and bias cell as transistors, and the oscillator and divider
behavioural and fitted at the corner. It runs for 16 modulator periods, which at tt is long enough for the output
frequency, averaged over one modulator period, to hold within 1 ppm for two periods, and prints the error over the
last two periods as `settle.freq_error_ppm`. The row allows 1 ppm. A whole transistor loop would take far more
than 30 minutes a corner to settle, so this run and the ten transistor cycles of the loop bench serve in its place.

## Deck

The deck instantiates `pll` from `spice/pll.spice` unchanged, each port on the net of its own name, so the
detector, pump, amplifier, filter, bias cell, reference buffer and output buffer are the leaf netlists with the top
level's wiring and wire estimates. Two subcircuits defined in the deck take the place of `vco` and `divider`.

| Block | Behavioural view |
|---|---|
| vco | Passes vtune on to `ck_div`, and loads `ib` with a copy of the tail mirror's diode |
| divider | An event-driven oscillator (XSPICE `d_osc`) runs at f(vtune) divided by the ratio of the period under way, so it rises once each divider period. A counter (`d_state`) steps through one period of the modulator's ratios and gives the oscillator the next ratio at each edge. The edge leaves through a 30 ps bridge, 100 ohm and a kit `buf_2` |

f(vtune) is a table over the tuning window, extended to both rails along its end segments. The divider's edges
therefore fall at the times the integrated oscillator phase gives, and not on the analog time grid. A phase node
that drives a comparator was tried first, but ngspice stepped over its edges with 100 ps steps, and edges moved by
up to 40 ps from where the phase put them.

The modulator is the sequence of `benches/mash_reference.py` at N = 24.46 (24, 23/50), with the start value of the
third accumulator that `scripts/build_cosim.sh` gives the loop's modulator library. It repeats every 100 reference
cycles, which hold 2446 oscillator cycles. `div_clk` carries the modulator's clock load (a kit `clkbuf_1`) and
`clk_out` its 100 fF and `clkbuf_4`.

## Oscillator fit

The bench fits the oscillator as the loop bench does (`benches/oscillator_fit.py`), with the oscillator loaded and
biased as in the loop deck: the band whose lock point lies nearest the window centre, and f(vtune) at five or more
voltages around that point. The behavioural oscillator follows that table.

## Start and stop

The start is the preset state. The preset holds the C1 node and the pump output at half the supply through the
operating point, with the pump disabled. At 3 ns the preset opens and en_cp rises. The reference's first edge
follows at 5 ns and the divider's about 3.3 ns after it, so the detector starts with 3.26 ns of phase error. That
is 1.5 ns from the mean error of 1.76 ns that the loop settles to at tt (the offset current's lead and the
modulator's mean phase). The band and pump code (3'b100) stay fixed and the offset current is on.

The run lasts 16 modulator periods (about 16 us). Every whole period's frequency comes from the divider edges
that bound it (edges 0, 100, 200 and so on, each period 2446 oscillator cycles), and the figure is the larger error
of the last two. A pause after each period, with the held check in the control script, was tried and dropped,
because ngspice's measure on the paused run read edge spacings that the waveform does not show.

| Figure | Meaning |
|---|---|
| freq_error_ppm | Larger frequency error of the last two whole modulator periods |
| settle_time_us | Time from the first divider edge to the start of the final run of periods within 1 ppm |
| start_phase_error_ns | Divider edge less reference edge for the first pair at the detector |
| lock_phase_error_ns | The same, averaged over the last modulator period |
| settle_band, vtune_final_v | Band of the run and the tuning voltage at its end |
| bench_minutes | Wall time of the whole bench |

## Block fits for the model

`benches/model_fit.py` measures at the corner every key of the model parameters file except the oscillator's,
through the header and netlist that signoff gives the bench that calls it (`fit_all`). The decks need the cells
bias, pfd, charge_pump, cp_amp, loop_filter, vco_varactor, vco_core, vco_bank, vco_buffer, prescaler,
div_counters, retimer and out_buffer, and lock_window where the window is measured.

| Keys | Run |
|---|---|
| pump_up, pump_down, pump_offset, pump_code_fit, pump_overlap | One 38 ns run of the detector, pump, amplifier and filter on the bias cell. An UP pulse and a DN pulse of 2.5 ns give the currents into the filter (sensed in series, less the quiet current), aligned edges give the overlap, and offset_en then gives the offset current. The overlap is the time that both switches into the filter are on, taken at half the supply on upb (the PMOS switch) and dn |
| filter_r1, filter_c1, filter_c2, filter_r3, filter_c3 | AC run of the filter cell loaded with the varactor cell, the tank at half the supply. C1 node and vtune transfers give R1 C1 and R3 C3, and the input admittance the three capacitances |
| divider_delay | The divider driven through the oscillator buffer by a 2.446 GHz tank swing, loaded as in pll. Delay from the tank edge that clocks the retimer's last flop to div_clk |
| bias_start | Enable edge on a steady supply, outputs into consumer diodes, 10 % band |
| vco_start | Oscillator on the bias cell in band 16 at half the supply, from en rising until every half cycle swings at least 90 % of the final swing. A 10 uA differential tone at 2.446 GHz stands in for the noise that starts a real tank, because the simulator loses a smaller seed below its tolerances. The run lasts 1.2 us |
| window_delay | The window bench's measure() where the netlist holds the lock window cell. Without the cell the key is absent and the fit says so |

## Linear loop

`benches/loop_linear.py` computes from the pump and filter keys, the oscillator gain, N and the pump code the
open-loop gain of the type II fourth-order loop, with the detector's half-period sampling delay. It gives the
crossover, the phase margin and the closed-loop -3 dB bandwidth of the jitter transfer. It also runs the sampled
loop (pump charge as an impulse at each reference edge, the filter and oscillator exact between edges) for ten
cycles after a 300 ps reference step and prints the share of the step that is left.

```
python3 benches/loop_linear.py                         # filter of doc/pump.md, 300 uA, 62.8 MHz/V
python3 benches/loop_linear.py --parameters FILE --kvco 62.8e6 --code 4
```

## Results

### Settling

The figures below are from `signoff sim signoff/nicfracn.toml settle --corner CORNER` on the schematic netlists,
one run a corner, with the bench's own oscillator fit.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| freq_error_ppm (at most 1) | 0.401 | 56.19 | 0.978 |
| settle_time_us | 12.0 | not held | 9.0 |
| start_phase_error_ns | 3.261 | 3.259 | 3.263 |
| lock_phase_error_ns | 1.764 | 3.139 | 1.674 |
| settle_band | 10 | 5 | 17 |
| vtune_final_v | 0.774 | 1.305 | 0.828 |
| bench_minutes | 18.6 | 16.0 | 18.8 |

At ss_hot the band chosen at the window centre (band 5) reaches 2.446 GHz only at about 1.25 V, above the tuning
window, where its curve gives about 2 MHz/V. The linear loop with the ss_hot fits and that gain has a crossover of
57 kHz and a margin of 43 deg, and the run ends with the frequency still 54 to 58 ppm high. At ff_cold the last
six periods scatter between -0.55 and +0.98 ppm once settled, so that corner meets the row by a small margin. These
runs were made before the lock window cell was merged, and the bench has not been run since it joined pll.

The frequency error falls steadily once the loop has slewed, by a factor of about 1.7 each period at tt, because
the pump charge on C1 settles with the filter's zero. The run takes about 65 s of CPU a microsecond at tt, so the
bench needs about 18 minutes a corner on one thread, against the 10 minutes it should take. Restoring the usual
trtol for the A devices cut a third of that, but scattered the period errors by about 3 ppm, and was dropped.
### Block fits

The figures below are from `benches/model_fit.py` run at each corner on the schematic netlists, with the header
and cell netlist that signoff wrote for bench settle. Each corner's fits took under 2 minutes on one thread (107,
113 and 99 s). window_delay was not measured in those runs, because the lock window cell was not in the netlist.
After the window was merged, `fit_window` alone at tt (through the window bench's measure, on the schematic netlists
of that merge) gave 3.90 ns in 168 s, which would take the tt fits to about 4.6 minutes.

| Key | Unit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| pump_up | uA | 256.7 | 258.0 | 260.3 |
| pump_down | uA | 259.8 | 277.3 | 260.6 |
| pump_offset | uA | 32.4 | 33.4 | 33.0 |
| pump_overlap | ns | 0.755 | 1.035 | 0.577 |
| filter_r1 | kohm | 9.00 | 10.68 | 7.59 |
| filter_c1 | pF | 230.9 | 259.1 | 204.2 |
| filter_c2 | pF | 2.935 | 3.286 | 2.601 |
| filter_r3 | kohm | 22.00 | 26.15 | 18.53 |
| filter_c3 | pF | 0.826 | 0.854 | 0.863 |
| divider_delay | ps | 287 | 354 | 228 |
| bias_start | ns | 41.9 | 45.0 | 34.4 |
| vco_start | us | 0.420 | 0.466 | 0.325 |

Note that the pump delivers about 257 uA at tt on the bias cell, against the 300 uA that the pump bench reads on
ideal 20 uA sinks. The currents are means over each 2.5 ns pulse, while the UP pulse raises the pump output by
about 0.25 V from half the supply and the DN pulse brings it back, so both span the same range. Over that range UP
is 7 % below DN at ss_hot. The overlap is longer than the pump bench's reset overlap (0.56 ns at tt), because the
switches turn on fast and off slowly.

### Linear loop

With the filter of doc/pump.md (C3 with 0.2 pF of varactor), 300 uA and 62.8 MHz/V, the loop gives a crossover of
1054 kHz, a phase margin of 65.7 deg, a bandwidth of 1.72 MHz and 61.9 % of the step left after ten cycles. With
the tt fits above (258 uA) and the same gain it gives 913 kHz, 66.9 deg, 1.45 MHz and 67.8 %, within 0.5 points
of the 68.2 % that the transistor loop leaves at tt (bench loop at tt, schematic). The pump current on the bias
cell accounts for most of the gap that the first figure shows.
