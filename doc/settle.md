# Settling run, block fits and the linear loop

The settling bench (`benches/settle.py`, bench `settle`) closes the loop from the preset state with the phase
detector, charge pump, pump amplifier, loop filter, bias cell and lock window as transistors, and the oscillator and
divider behavioural and fitted at the corner. It runs until the output frequency, averaged over one modulator
period, holds within 1 ppm for two periods, or for 16 periods at most, and prints the error over the last two
periods as `settle.freq_error_ppm`. The row allows 1 ppm. A whole transistor loop would take far more than 30
minutes a corner to settle, so this run and the ten transistor cycles of the loop bench serve in its place.

## Deck

The deck instantiates `pll` from `spice/pll.spice` unchanged, each port on the net of its own name, so the
detector, pump, amplifier, filter, bias cell, lock window, reference buffer and output buffer are the leaf netlists
with the top level's wiring and wire estimates. Three subcircuits defined in the deck take the place of `vco`,
`divider` and `freq_counter`.

| Block | View in this deck |
|---|---|
| vco | Passes vtune on to `ck_div`, and loads `ib` with a copy of the tail mirror's diode |
| divider | An event-driven oscillator (XSPICE `d_osc`) runs at f(vtune) divided by the ratio of the period under way, so it rises once each divider period. A counter (`d_state`) steps through one period of the modulator's ratios and gives the oscillator the next ratio at each edge. The edge leaves through a 30 ps bridge, 100 ohm and a kit `buf_2` |
| freq_counter | Every transistor of the cell's netlist whose gate is `ps_out`, with the count outputs held low (`counter_view()` of `benches/oscillator_fit.py`, see `doc/loop.md`) |

f(vtune) is a table over the tuning window, extended to both rails along its end segments. The divider's edges
therefore fall at the times that the oscillator's computed periods give, and not on the analog time grid. A phase
node that drives a comparator was tried first, but ngspice stepped over its edges with 100 ps steps, and edges
moved by up to 40 ps from where the phase put them.

`d_osc` reads its control three quarters of the way into each half period. That read is an event between analog
time points, and it takes the value of the last accepted point. In the long low half of the divider period the last
point can lie up to a whole largest step before the read, while vtune still falls by about 2.5 mV/ns at tt. With a
1 ns largest step, this moved the mean frequency of a modulator period by 16 to 19 ppm, and by up to 1.5 ppm from
one period to the next. The divider view therefore tracks vtune while its output is high and holds it over the low
half, so the long half is timed from vtune at the falling edge, which is a time point of the run.

`freq_counter` only counts `ps_out`, which the behavioural divider does not drive. Its 140 static devices doubled the
cost of every time step, so the deck defines the load view ahead of the cell netlist, and ngspice then ignores the
netlist's own definition with a warning.

The modulator is the sequence of `benches/mash_reference.py` at N = 24.46 (24, 23/50), with the start value of the
third accumulator that `scripts/build_cosim.sh` gives the loop's modulator library. It repeats every 100 reference
cycles, which hold 2446 oscillator cycles. `div_clk` carries the modulator's clock load (a kit `clkbuf_1`) and
`clk_out` its 100 fF and `clkbuf_4`.

## Oscillator fit

The bench fits the oscillator in the loop deck's top level with the pump off (`loaded_deck` of
`benches/oscillator_fit.py`, 27 ns at a 5 ps step), which carries the counter's load view in place of
`freq_counter` as every loaded fit run does. The runs go in rounds of two in parallel, and the fit normally takes
five runs in three rounds:

1. Bands 4 and 20 at mid-window give the band line, and the band nearest 2.446 GHz on it is chosen.
2. That band is run at 6 % of the supply either side of mid-window. The tank equation carries the two points to the
   neighbour bands, and where it puts a neighbour's lock point nearer mid-window, the neighbour is run the same way.
3. The final band alone is run at mid-window, and the three points of that band form the table.

A band that is left gets no mid-window run, because only its two outer points take part in the choice. The table
spans the tuning voltages that the run passes through, from the preset at mid-window to the lock point.

`fit_oscillator()` of `benches/oscillator_fit.py`, which the model and loop benches use, starts from the same two
band-line runs and chose the same band as this bench at every corner of the last whole run (14 at tt, 8 at ss_hot,
19 at ff_cold). Its table differs, though: two points at 0.3 and 0.7 of the supply and three more 3 % of the
supply apart around the lock point, seven oscillator runs and a varactor run in four rounds. The settling run needs
the curve from mid-window to the lock point only, so the bench keeps its own three-point table. The lock points of
the two fits in that run lie within 5 mV of each other and the gains within 5 %.

## Start and stop

The start is the preset state. The preset holds the C1 node and the pump output at half the supply through the
operating point, with the pump disabled. At 3 ns the preset opens and en_cp rises. The reference's first edge
follows at 5 ns and the divider's about 3.3 ns after it, so the detector starts with 3.26 ns of phase error, about
1.8 ns more than the mean error of 1.44 ns that the loop settles to at tt (the offset current's lead and the
modulator's mean phase). The band and pump code (3'b100) stay fixed and the offset current is on.

ngspice runs in pipe mode (`ngspice -p`). The script stops the run 60 ns after the end of each modulator period,
lists the events of the divider's oscillator with `eprint` into a file of that pause, and then has ngspice write a
marker file. Every whole period's frequency comes from the oscillator's divider edges that bound it (edges 0, 100,
200 and so on, each period 2446 oscillator cycles). These are the exact event times, so no waveform is interpolated.
Once the last two periods both lie within 1 ppm the run stops, and the figure is the larger error of those two.
Note that a `meas` inside the run can return the value of an earlier pause when it fails, which is why the check
reads a new listing each time. ngspice reports each pause with a doAnalyses line, and the first one repeats the
last message of the operating point, so the log check passes over the doAnalyses line that follows a met stop
condition.

| Figure | Meaning |
|---|---|
| freq_error_ppm | Larger frequency error of the last two whole modulator periods |
| settle_time_us | Time from the first divider edge to the start of the final run of periods within 1 ppm |
| start_phase_error_ns | div_clk edge less reference edge at the detector, first pair |
| lock_phase_error_ns | The same, averaged over the last modulator period |
| settle_band, vtune_final_v | Band of the run and the tuning voltage at its end |
| fit_minutes, settle_minutes, bench_minutes | Wall time of the fit, of the settling run and of the whole bench |
| ngspice_cpu_minutes | CPU time of all ngspice runs of the bench |

The log also gives the wall time of each fit run and the time at each pause.

## Time step

The run starts at trtol 7 (set by `xtrtol`, where XSPICE would cut it to 1) with a 1 ns largest step and a 10 ps
time step. Once a modulator period's error lies within 5 ppm, the script sets `xtrtol` to 1 before the run goes on,
and only periods run wholly at trtol 1 count towards the two held periods.

One ppm over a modulator period is 1 ps of phase at the detector, so the timing of the detector and pump must be
that accurate in the held periods. At trtol 7 the settled periods scatter by about 1.5 ppm whatever the step and the
divider view, while the earlier periods, where the error is tens of ppm, need no such accuracy and cost half as much
a period. The mean phase at trtol 7 also sits about 20 ps from the one at the finer trtol, so the first period after
the switch reads about -18 ppm at tt. That step decays within two periods, and the figure is set mostly by what is
left of it, so a figure below 1 ppm says that the loop holds.

The settings were first chosen from the runs below, all at tt with the fit table of one bench run (band 14,
schematic). The first and last rows are bench runs (`signoff sim`), the first one before the divider view held
vtune over the low half. The other rows ran the bench's own deck and run (`settle_deck` and `settle`) on the table
of the first run.

| Divider view | Largest step | trtol | Period 7 | 8 | 9 | 10 | 11 | freq_error_ppm |
|---|---|---|---|---|---|---|---|---|
| Without the hold | 1 ns | 7 | -4.75 | -2.92 | -0.97 | +2.27 | -0.43 | 0.426 (periods 11 and 12) |
| Without the hold | 200 ps | 7 | -2.36 | -2.03 | -0.07 | -1.33 | -0.46 | 0.460 (periods 11 and 12) |
| With the hold | 1 ns | 7 | -3.04 | -2.15 | -1.95 | +2.06 | -1.36 | 1.039, not held in 16 periods |
| With the hold | 100 ps | 1 | -4.07 | -2.38 | -1.04 | -0.92 | -0.33 | 0.923 (periods 10 and 11) |
| With the hold | 1 ns | 7, then 1 from period 8 | -3.04 | -20.75 | -1.61 | +0.30 | +0.04 | 0.303 (periods 10 and 11) |

The fine trtol, the largest step and the time step were then varied to cut the run time. Each row below ran the
bench's own deck and run at tt, two runs at a time on the shared machine. The upper rows used the fit table of the
whole CI run's settle bench (band 14, schematic), and the lower two the table that the bench fitted after the
divider's hold port was merged, whose outer points moved by -61 and +86 ppm. A change was to be kept only where
freq_error_ppm stays within 0.1 ppm of the figure at trtol 1 with the same table.

| Setting (from trtol 7, 1 ns, 10 ps) | Period 8 | 9 | 10 | 11 | freq_error_ppm | Run minutes | Kept |
|---|---|---|---|---|---|---|---|
| trtol 1 from period 8 (bench run, before) | -18.44 | -1.44 | +0.200 | +0.053 | 0.200 | 14.18 | |
| trtol 2 from period 8 | -17.18 | -1.34 | +0.117 | +0.049 | 0.117 | 11.47 | within, 0.083 ppm off |
| trtol 3 from period 8 | -17.22 | -1.11 | +0.039 | -0.025 | 0.039 | 10.91 | no, 0.161 ppm off |
| trtol 10 before the switch, 1 after it from period 7 | -1.65 | -1.41 | -0.519 | -0.390 | 0.519 | 12.80 | no |
| Largest step 4 ns, stopped after period 3 | | | | | | no faster | no |
| Time step 100 ps, stopped after period 2 | | | | | | no faster | no |
| Device bypass (`bypass=1`), stopped after period 11 | -1.83 | +11.75 | -5.97 | +8.82 | | | no |
| After the hold merge, trtol 1 from period 8 | -18.43 | -1.39 | +0.268 | +0.027 | 0.268 | 13.05 | |
| After the hold merge, trtol 2 from period 8 (bench run) | -17.22 | -1.18 | +0.066 | +0.088 | 0.088 | 10.98 | no, 0.180 ppm off |

A period at trtol 2 costs about 1.6 times one at trtol 7, against about 2.1 times at trtol 1, so trtol 2 would cut
the settling run by about a fifth. It met the 0.1 ppm bound on the first table but not on the second, and the held
periods therefore stay at trtol 1. A larger step or time step saves nothing, because the steps are set by the
reference, divider and pump edges in the first 7 ns of each reference cycle, and the last 3 ns already take 1 ns
steps. The largest step and the time step also moved the
coarse periods by 1 to 3 ppm (period 1 read 37.37 and 35.05 ppm against 34.21 ppm). Device bypass scatters the
settled periods by about 10 ppm. At ss_hot, on the CI run's table for that corner, trtol 2 gave 0.748 ppm against
the CI run's 0.798 ppm at trtol 1, with the same held periods (12 and 13).

The run's length was left as it is, since the run already stops at the end of the first modulator period that
makes two held periods at the fine trtol. The runs above that moved the switch (trtol 10 before it) or shrank the
step after it (trtol 3) still held in periods 10 and 11, and moved the figure by more than 0.1 ppm.

## Block fits for the model

`benches/model_fit.py` measures at the corner every key of the model parameters file except the oscillator's,
through the header and netlist that signoff gives the bench that calls it (`fit_all`). The decks need the cells
bias, pfd, charge_pump, cp_amp, loop_filter, vco_varactor, vco_core, vco_bank, vco_buffer, prescaler,
div_counters, retimer and out_buffer, and lock_window where the window is measured.

| Keys | Run |
|---|---|
| pump_up, pump_down, pump_offset, pump_code_fit, pump_overlap | One run of the detector, pump, amplifier and filter on the bias cell at the lock point, one reference cycle at each of nine input offsets. The slopes of net charge per cycle against offset give the currents (the gains that the loop sees), the offset current's step less the charge that the overlap does not explain gives the offset, and the zero-offset cycle gives the overlap (doc/model.md) |
| filter_r1, filter_c1, filter_c2, filter_r3, filter_c3 | AC run of the filter cell loaded with the varactor cell, the tank at half the supply. C1 node and vtune transfers give R1 C1 and R3 C3, and the input admittance the three capacitances |
| divider_delay | The divider driven through the oscillator buffer by a 2.446 GHz tank swing, loaded as in pll. Delay from the tank edge that clocks the retimer's last flop to div_clk |
| bias_start | Enable edge on a steady supply, outputs into consumer diodes, 10 % band |
| vco_start | Oscillator on the bias cell in band 16 at half the supply, from en rising until every half cycle swings at least 90 % of the final swing. A 10 uA differential tone at 2.446 GHz stands in for the noise that starts a real tank, because the simulator loses a smaller seed below its tolerances. The run lasts 1.2 us |
| window_delay | Two estimates on a long UP pulse, then a train of leads 20 ps apart about them, on the window bench's deck (doc/model.md), where the netlist holds the lock window cell. Without the cell the key is absent and the fit says so |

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

The figures below are from bench settle on the schematic netlists, each corner with its own fit. The first three
columns come from the last whole CI run, with the fit's runs one after another. The last two are
`signoff sim signoff/nicfracn.toml settle --corner tt` with the fit in parallel rounds, before and after the
divider's hold port was merged, while six to nine simulations of other benches shared the eight cores. All hold
their periods at trtol 1.

| Figure | tt, CI | ss_hot, CI | ff_cold, CI | tt | tt, hold merged |
|---|---|---|---|---|---|
| freq_error_ppm (at most 1) | 0.200 | 0.798 | 0.628 | 0.200 | 0.268 |
| Held periods | 10 and 11 | 12 and 13 | 9 and 10 | 10 and 11 | 10 and 11 |
| settle_time_us | 9.998 | 11.998 | 8.998 | 9.998 | 9.998 |
| Switch to trtol 1, from period | 8 | 10 | 7 | 8 | 8 |
| start_phase_error_ns | 3.261 | 3.264 | 3.263 | 3.261 | 3.261 |
| lock_phase_error_ns | 1.448 | 1.390 | 1.492 | 1.448 | 1.448 |
| settle_band | 14 | 8 | 19 | 14 | 14 |
| Lock point of the fit, gain | 0.892 V, 38.1 MHz/V | 0.828 V, 37.2 MHz/V | 0.913 V, 29.4 MHz/V | 0.892 V, 38.1 MHz/V | 0.892 V, 39.6 MHz/V |
| vtune_final_v | 0.896 | 0.831 | 0.919 | 0.896 | 0.896 |
| fit_minutes | 11.51 | 11.45 | 12.63 | 3.14 | 3.01 |
| settle_minutes | 19.66 | 20.37 | 21.34 | 14.18 | 15.74 |
| bench_minutes | 31.17 | 31.83 | 33.98 | 17.32 | 18.75 |
| ngspice_cpu_minutes | 21.02 | 21.46 | 22.96 | 19.11 | 20.43 |

Every corner settles from the preset at mid-window, which lies 8 mV (tt), 27 mV (ss_hot) and 32 mV (ff_cold) above
the fit's lock point. Before the hold merge the parallel fit gave exactly what the CI run fitted, because its decks
are the same. After the merge the fit's outer points moved, and with the same run settings the figure went from
0.200 to 0.268 ppm. vtune_final_v is the value at the last time point, inside a reference cycle's ripple of about
9 mV.
With the held periods at trtol 2 the bench gave 0.117 ppm at tt in 13.56 minutes and 0.748 ppm at ss_hot in 14.45
minutes, before the hold merge (see Time step). At ss_hot after the hold merge, with the held periods at trtol 1,
the bench gave 0.794 ppm (periods 12 and 13, settle_time_us 11.998) in 18.46 minutes, of which the fit took 3.28.

On this machine, with other simulations beside it, a fit run took 34 to 72 s and a modulator period 38 to 61 s at
trtol 7 and 100 to 121 s at trtol 1. The fit now costs three run times instead of five, about 2 minutes alone
instead of 2.9, so the bench alone takes about 10 minutes a corner (estimated from those times, not run on an idle
machine). Inside a whole CI run the fit should take about 8 minutes instead of 11.5 to 12.6, so the bench about 28
minutes at tt and 30 at ff_cold. Its `minutes` is 60.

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
