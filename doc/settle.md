# Settling run, block fits and the linear loop

The settling bench (`benches/settle.py`, bench `settle`) closes the loop from the preset state with the phase
detector, charge pump, pump amplifier, loop filter and bias cell as transistors, and the oscillator and divider
behavioural and fitted at the corner. It runs until the output frequency, averaged over one modulator period, has
held within 1 ppm for two periods, and prints the error over those two periods as `settle.freq_error_ppm`. The row
allows 1 ppm. A whole
transistor loop would take far more than 30 minutes a corner to settle, so this run and the ten transistor cycles
of the loop bench serve in its place.

## Deck

The deck instantiates `pll` from `spice/pll.spice` unchanged, each port on the net of its own name, so the detector, pump, amplifier, filter, bias cell,
reference buffer and output buffer are the leaf netlists with the top level's wiring and wire estimates. Two
subcircuits defined in the deck take the place of `vco` and `divider`.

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

Until the shared oscillator fit is merged, the bench fits f(vtune) itself with `spice/vco.spice`. The band is the
one the loop bench chooses, nearest 2.446 GHz at half the supply by a binary search. The frequency is measured at
25, 35, 45, 55, 65 and 75 % of the supply with estimated clock loads, and the curve is scaled by the ratio of one
run with the divider, output buffer and kit load at the window centre. The scale is about 1.0006 at tt.

## Start and stop

The start is the preset state. The preset holds the C1 node and the pump output at half the supply through the
operating point, with the pump disabled. At 3 ns the preset opens and en_cp rises. The reference's first edge
follows at 5 ns and the divider's about 3.3 ns after it, so the detector starts with an error of more than 2 ns,
over 2 ns from the 1.2 ns lead that the offset current sets in lock. The band and pump code (3'b100) stay fixed
and the offset current is on.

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
div_counters, retimer and out_buffer.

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
