# Settling run, block fits and the linear loop

The settling bench (`benches/settle.py`, bench `settle`) closes the loop from the preset state with the phase
detector, charge pump, pump amplifier, loop filter and bias cell as transistors, and the oscillator and divider
behavioural and fitted at the corner. It runs until the output frequency, averaged over one modulator period, holds
within 1 ppm for two periods, or for 16 periods at most, and prints the error over the last two periods as
`settle.freq_error_ppm`. The row allows 1 ppm. A whole transistor loop would take far more than 30 minutes a corner
to settle, so this run and the ten transistor cycles of the loop bench serve in its place.

This is also the only bench that runs the transistor pump for microseconds in fractional mode, so it prints the
pump's dummy node less cp over the two held periods (`settle.dummy_offset_mean_mv` and
`settle.dummy_offset_peak_mv`). The project's row dummy_offset allows a mean of at most 5 mV either way.

## Deck

The deck instantiates `pll` from `spice/pll.spice` unchanged, each port on the net of its own name, so the
detector, pump, amplifier, filter, bias cell and reference buffer are the leaf netlists with the top level's wiring
and wire estimates. Subcircuits defined in the deck take the place of `vco`, `divider`, `freq_counter`, `out_buffer`
and `lock_window`.

| Block | View in this deck |
|---|---|
| vco | Passes vtune on to `ck_div`, and loads `ib` with a copy of the tail mirror's diode |
| divider | An event-driven oscillator (XSPICE `d_osc`) runs at f(vtune) divided by the ratio of the period under way, so it rises once each divider period. A counter (`d_state`) steps through one period of the modulator's ratios and gives the oscillator the next ratio at each edge. The edge leaves through a 30 ps bridge, 100 ohm and a kit `buf_2` |
| freq_counter, out_buffer | Their ports only, each through 10 kohm to vss (`idle_view()`) |
| lock_window | The load on upb, dnb and ib (`window_view()`): the kit NAND on upb and dnb, the delay cell and the transistor gates on the NAND's output, and the bias diode and mirror gate on ib. Every other terminal of a kept transistor goes to its body's rail, and in_window ends in 10 kohm |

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

The behavioural divider holds `ps_out` through 10 kohm and the behavioural oscillator holds `ck_out` through
1 kohm, so the counter and the output buffer never switch in this deck, and nothing reads `in_window`. Their devices
would only add an evaluation to every time step, and the window's ramp and latch would also add time steps of their
own. The deck therefore defines the three views ahead of the cell netlist, and ngspice ignores the netlist's own
definitions with a warning. The window view keeps the gates that the window presents to the detector outputs and
to its bias output. It leaves out the ramp, whose current source swings its drain in each cycle and so couples into
ib through its gate. Time step gives the comparison.

The modulator is the sequence of `benches/mash_reference.py` at N = 24.46 (24, 23/50), with the start value of the
third accumulator that `scripts/build_cosim.sh` gives the loop's modulator library. It repeats every 100 reference
cycles, which hold 2446 oscillator cycles. `div_clk` carries the modulator's clock load (a kit `clkbuf_1`).

## Oscillator fit

The bench fits the oscillator with `fit_oscillator()` of `benches/oscillator_fit.py`, with bench model's target,
time step and parallel runs (`TARGET_FREQUENCY`, `FIT_TIME_STEP` and `FIT_PARALLEL` of `benches/model.py`, that is
2.446 GHz, 5 ps and two runs at a time). The band and the table are therefore the ones that bench model fits at the
corner. Each run is `loaded_deck`, the loop deck's top level for 27 ns with the pump off and the counter's load view.
The fit normally takes seven runs in four rounds:

1. Bands 4 and 20 at mid-window give the band line, and the band nearest 2.446 GHz on it is chosen.
2. That band is run at 0.3 and 0.7 of the supply. Where the tank equation puts a neighbour's lock point nearer
   mid-window, the neighbour is run the same way.
3. Three points 3 % of the supply apart about the estimated lock point complete the table, two runs and then one.

The bench passes `varactor_run=False`, which leaves out the varactor's AC run. That run only splits the tank's
constant part between the fixed tank and the varactor for the model's parameters file, while the behavioural
oscillator reads f(vtune) from the table directly. The table has five points, and f(vtune) is linear between them.

What acts only before the preset opens is set rather than fitted, and the log prints it as set: the band from the
fit, pump code 3'b100, the offset current on, vtune preset to half the supply, the preset opening at 3 ns and the
first reference and divider edges. The operating point starts the bias cell and the oscillator, so bias_start and
vco_start are not fitted.

Before commit c4c7f3c the bench chose the band with its own variant of this loop and kept a three-point table at
mid-window and 6 % of the supply either side. It chose the same band as `fit_oscillator()` at every corner of the
last whole run.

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
| dummy_offset_mean_mv | Dummy node less cp, averaged over the time of the two held periods |
| dummy_offset_peak_mv | The same difference at its largest size over those periods, with its sign |
| fit_minutes, settle_minutes, bench_minutes | Wall time of the fit, of the settling run and of the whole bench |
| ngspice_cpu_minutes | CPU time, user and system, of all ngspice runs of the bench |

The log also gives the wall time of each fit run and the time at each pause.

The run saves cp and the dummy node with vtune and the detector inputs. The dummy offset is the trapezoidal
integral of their difference from the first to the last divider edge of the held periods, divided by that time,
so a stretch of short time steps weighs no more than a stretch of long ones.

## Time step

The run starts at trtol 7 (set by `xtrtol`, where XSPICE would cut it to 1) with a 1 ns largest step and a 10 ps
time step. Once a modulator period's error lies within 5 ppm, the script sets `xtrtol` to 1 before the run goes on,
and only periods run wholly at trtol 1 count towards the two held periods.

One ppm over a modulator period is 1 ps of phase at the detector, so the timing of the detector and pump must be
that accurate in the held periods. At trtol 7 the settled periods scatter by about 1.5 ppm whatever the step and the
divider view, while the earlier periods, where the error is tens of ppm, need no such accuracy and cost half as much
a period. The mean phase at trtol 7 also sits 8 to 20 ps from the one at the finer trtol, so the first period after
the switch reads -8 to -18 ppm. That step decays within one or two periods, and the figure is set mostly by what is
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

Note that the phase step at the switch takes the place of part of the slow tail. With trtol 1 throughout (the
100 ps row of the first table) periods 10 and 11 read -0.92 and -0.33 ppm, against +0.30 and +0.04 ppm with the
switch. A run at trtol 1 throughout would therefore give a figure a few tenths of a ppm higher.

### Solver and views

The accuracy settings above are kept. The run time was cut instead in what every time step costs. A coarse period
takes about 14,500 time points and 63,000 Newton iterations at tt, and a fine one about 35,000 and 130,000, so the
cost of one iteration over all devices sets the run time. The reference's rising and falling edges, the divider
edge and the detector's pulses and reset take most of the time points, and the divider view's bridges about a
tenth of them.

Each run below ran the bench's own deck and run outside signoff, one ngspice process beside other simulations
(load average 7 to 9), with the header and netlist that signoff wrote for bench settle at tt. Periods 0 and 1 ran
at trtol 7 and period 2, where run, at trtol 1. Runs A to C used the three-point table of the bench run at commit
7f79b5a, and the others the five-point table of the bench run before commit c4c7f3c. The seconds are CPU seconds of
the ngspice process in each period, except for run A, which has wall seconds only.

| Run | Deck | Period 0 (ppm) | 1 | 2 | Iterations in period 1 | Seconds, periods 0, 1, 2 |
|---|---|---|---|---|---|---|
| A | Commit 7f79b5a, Sparse | 1949.04 | 21.52 | -76.60 | 63,589 | 60.3, 51.3, 94.0 (wall) |
| B | A with KLU | 1949.55 | 19.82 | -75.34 | 63,637 | 45.5, 41.2, 82.6 |
| C | B with the idle views and the window cut to its NAND and bias diode | 1949.31 | 29.91 | -84.92 | 56,749 | 34.9, 26.5, 63.5 |
| D | Before commit c4c7f3c: KLU, idle views, whole window | 1935.49 | 59.58 | -87.28 | 63,463 | 44.6, 31.5, 73.0 |
| E | Commit c4c7f3c: D with the window view | 1934.32 | 62.84 | -89.40 | 60,551 | 24.3, 21.4, 54.3 |
| F | E with the hold switch as an XSPICE `aswitch` | 1923.93 | 46.33 | | 60,718 | 32.9, 26.3 |
| G | E with the three bridges at one 30 ps edge | 1944.64 | 47.90 | | 63,134 | 30.4, 28.1 |

Run E was repeated three times with the same period errors and iteration counts, and period 1 took 27.1 to 30.0
CPU seconds against 21.4 s in run E. A period's CPU time therefore moves by up to 40 % with the machine's load. The
decks of commits 7f79b5a and c4c7f3c were also run in turns on the table of runs D to G, each for the operating
point and periods 0 and 1. They took 97.0 and 100.8 s against 68.9 and 54.9 s of wall time, a cut of about 37 %.

The solver alone moved period 1 by 1.7 ppm, and runs F and G, which change only the divider view's switch and
bridges, moved it by 15 to 17 ppm. The large transient periods at trtol 7 move that much with such details. Run C
moved period 1 by 10 ppm, and left the NAND's output without its load, so the window view keeps every gate on that
output. The window view moved period 1 by 3.3 ppm against D. A constant load or coupling at the detector only
shifts the phase that the loop settles to, while the held periods measure a frequency, and the view was kept.
Neither F nor G cut the iterations, and neither was kept.

The held figure depends on the period in which the switch falls and on the path before it, so every change to the
deck moves it by tenths of a ppm, and the 0.1 ppm bound of the earlier comparisons was not applied to these
changes. At tt it went from 0.268 ppm (commit 7f79b5a) to 0.154 ppm with bench model's table, KLU and the idle
views, and to 0.499 ppm with the window view, which moved the switch from period 8 to period 9 (Results).

The oscillator fit keeps Sparse, since it must run as bench model runs it, and the loop bench's KLU trial stopped at
ff_cold on the varactor's expression, which the settling deck does not hold.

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

The figures below are from `signoff sim signoff/nicfracn.toml settle --corner C -j 2` at commit c4c7f3c, one corner
at a time. They come from the schematic detector, pump, amplifier, filter and bias cell, with the oscillator and
divider behavioural and fitted at each corner. Other simulations shared the eight cores in every run (load average
7 to 9), so the times are those of a shared machine.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| freq_error_ppm (at most 1) | 0.499 | 0.669 | 0.620 |
| Held periods | 10 and 11 | 13 and 14 | 9 and 10 |
| settle_time_us | 9.998 | 12.998 | 8.998 |
| Switch to trtol 1, from period | 9 | 11 | 7 |
| start_phase_error_ns | 3.261 | 3.264 | 3.264 |
| lock_phase_error_ns | 1.448 | 1.391 | 1.493 |
| settle_band | 14 | 8 | 19 |
| Lock point of the fit, gain | 0.892 V, 39.8 MHz/V | 0.828 V, 37.5 MHz/V | 0.918 V, 30.2 MHz/V |
| vtune_final_v | 0.897 | 0.830 | 0.924 |
| dummy_offset_mean_mv (within 5 either way) | -275.85 | -183.29 | -346.84 |
| dummy_offset_peak_mv | -411.08 | -281.17 | -538.87 |
| fit_minutes | 2.66 | 3.25 | 4.94 |
| settle_minutes | 7.70 | 9.87 | 10.10 |
| bench_minutes | 10.36 | 13.12 | 15.03 |
| ngspice_cpu_minutes | 12.11 | 15.19 | 17.84 |

Every corner settles from the preset at mid-window, which lies 8 mV (tt), 27 mV (ss_hot) and 27 mV (ff_cold)
above the fit's lock point. vtune_final_v is the value at the last time point, inside a reference cycle's ripple of
12, 7 and 21 mV peak to peak. The row dummy_offset is missed at every corner. Over the held periods the dummy node sits 183 to
347 mV below cp on average, because the amplifier cannot source the offset current (doc/design_failures.rst).

The three tt runs below show where the time went. Each is the same command at tt on the same shared machine.

| Bench | freq_error_ppm | Held periods | fit_minutes | settle_minutes | bench_minutes | ngspice_cpu_minutes |
|---|---|---|---|---|---|---|
| Commit 7f79b5a: own three-point fit, Sparse, whole cells | 0.268 | 10 and 11 | 2.65 | 11.93 | 14.58 | 16.15 |
| Before commit c4c7f3c: bench model's fit, KLU, idle views, whole window | 0.154 | 10 and 11 | 4.20 | 9.22 | 13.42 | 15.87 |
| Commit c4c7f3c: as above with the window view | 0.499 | 10 and 11 | 2.66 | 7.70 | 10.36 | 12.11 |

The fit's seven runs took 50 to 70 s each beside other simulations, and the fit takes four run times, against the
earlier fit's three. A coarse period took 22 to 47 s and a fine one 57 to 90 s. At tt, on a machine of the same
load, the bench took 10.4 minutes at c4c7f3c against 14.6 at 7f79b5a, a cut of 29 %, and its CPU time fell by 25 %.
Scaled by the 11 minutes that the bench at 7f79b5a took alone, it now takes about 8 minutes alone at tt and 10 to
11 at ss_hot and ff_cold, which run longer or ran on a busier machine (estimated, not run on an idle machine). The
aim was 7 minutes. In the CI run before the fit ran in parallel, the bench's wall time was about 1.45 times its
CPU time. With that ratio the CPU times above give about 18, 22 and 26 minutes inside a whole run, so only tt would
keep within a third of the 60-minute `minutes`.

### Earlier runs

The figures below are from bench settle at earlier commits, on the schematic netlists, each corner with its own
fit and the three-point table. The first three columns come from the whole CI run before the fit ran in parallel
rounds. The last two are `signoff sim signoff/nicfracn.toml settle --corner tt` with the fit in parallel rounds,
before and after the divider's hold port was merged, while six to nine simulations of other benches shared the
eight cores. All hold their periods at trtol 1. The last whole CI run gave 0.268, 0.794 and 0.586 ppm at tt,
ss_hot and ff_cold, in 31 to 33 minutes a corner.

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

With the held periods at trtol 2 the bench gave 0.117 ppm at tt in 13.56 minutes and 0.748 ppm at ss_hot in 14.45
minutes, before the hold merge (see Time step). At ss_hot after the hold merge, with the held periods at trtol 1,
the bench gave 0.794 ppm (periods 12 and 13, settle_time_us 11.998) in 18.46 minutes, of which the fit took 3.28.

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
