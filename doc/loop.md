# Transistor loop

The loop bench (`benches/loop.py`, bench `loop`) runs the whole PLL on transistors at N = 24.46 with the modulator
acting. Every analog block is its leaf schematic, the levels above are `spice/vco.spice`, `spice/divider.spice` and
`spice/pll.spice`, and the modulator is the RTL itself, compiled by Verilator and co-simulated through d_cosim. Its
ratio reaches the divider through kit buffers. The same command runs at every corner, from the header and cell
netlist that signoff gives it. From the same block fits the bench then runs the real-number model on the same
reference step and compares the two step responses (row agreement).

## Oscillator fit

Before the loop is closed, the bench fits the oscillator at the corner with `benches/oscillator_fit.py`, which the
model bench calls as well. Every fit run is the loop deck's analog top level `pll` with the pump disabled, the
ratio held at 24 through 1 kohm, the reference input held low, the output buffer driving 100 fF and a kit
clkbuf_4, and the modulator's clock pin on `div_clk`. The bias cell biases the oscillator as in the loop. vtune is
held through 1 kohm from a bench source, because the filter has no DC path with the pump off and the preset open.
Each run lasts 52 ns. Its frequency is counted over whole divider periods after 30 ns, which cancels the pulling
that the divider's own edges cause within a period, and the mean vtune over the same periods is taken as the run's
tuning voltage. The first 30 ns, about three time constants of the varactor's gate bias, are left out because that
bias still moves after the tank starts. In an 80 ns fit run at ff_cold (band 19 held at 0.918 V) the bias node rose
from 1.4643 V over the first 5 ns to 1.4724 V at 25 to 30 ns, and stayed within 0.2 mV of 1.4731 V from 35 ns on.

Every count is then corrected for the trapezoidal rule's phase error. The rule turns a sine through
2 atan(wh/2) in a step h instead of wh, so a 2.446 GHz oscillator at a 5 ps step reads 491 ppm slow. ngspice
writes one data row for each accepted time point, so `loaded_measure()` takes the steps of the counted periods
from the run's own data and divides the counted frequency by their mean share (`trapezoidal_correction()`). The
fit, its tuning table and the model therefore hold the oscillator's own frequency rather than the simulator's.
The same fit deck at 5 ps and at 2.5 ps (ff_cold, band 19, 0.918 V, schematic, run outside signoff from the work
tree before commit 964b4ff on the header and netlist of a `signoff sim` run) read 492 and 123 ppm slow, and the corrected frequencies agreed within 11 to
15 ppm in every 5 ns window from 5 to 40 ns.

Note that the oscillator has not settled when it is read. With vtune held, the frequency of a 60 ns run of the same
deck rose by about 22 ppm a nanosecond from 15 to 55 ns, while the tail gate of the core (25 kohm with C1 and the gate of MPT) moved
by 1 mV and the swing fell by 0.5 %. Shorting the tail filter's resistor for the first 8 ns in a copy of the deck
raised the frequency by 2.2 MHz and left the drift at about 16 ppm a nanosecond, so it was not kept. The closed
loop is measured from about 20 to 150 ns after its own start, when the oscillator has drifted further.

The fit runs do not carry the whole frequency counter, which only counts and would nearly double the cost of every
time step. `counter_view()` in `benches/oscillator_fit.py` builds its load on `ps_out` from the cell netlist of the
run, and the deck places that view ahead of the netlist, so ngspice ignores the counter's own definition. The view
contains every transistor of `freq_counter` whose gate is `ps_out`, at its own size. A net that a PMOS and an NMOS of
that set share is kept, because it switches with `ps_out` as an inverter output does. Every other drain or source is
tied to the rail that a conducting device of the held inputs (`count_window` and `count_clear`, both low) gives it,
or else to the device's own body. The count outputs are held low through 10 kohm. For the present counter the view
keeps 6 of its 140 transistors. The closed-loop runs and the alignment run keep the whole counter, because there the
real counter must load `ps_out`.

The fit works in three rounds. The bench runs at most two ngspice processes at a time, shared between the fit
and the block fits below.

1. Bands 4 and 20 at half the supply give the band line, the tank capacitance C = 1 / (L (2 pi f)^2) against the
   band code. The band nearest 2.446 GHz on that line is tried first.
2. That band is run at 30 % and 70 % of the supply. Through the tank equation these two points also estimate the
   lock point in each neighbour band, and the band whose lock point lies nearest mid-window is kept. A move to a
   neighbour repeats this round in the new band (at most twice). A small-signal run of the varactor cell at half
   the supply runs beside the first of these rounds.
3. Three runs 0.03 times the supply apart are placed about the lock point, estimated from the two points and the
   band line's frequency at mid-window. The alignment run of the loop deck (below) runs beside them.

Every preset lies inside the tuning window (25 % to 75 % of the supply, less 1 % of the supply at each end), and a
run whose vtune settles outside the window stops the bench. The lock point is interpolated in the five points and
the gain is the slope at the lock point of the parabola through the three nearest points.

Note that the band kept is not always the one whose frequency at mid-window is nearest the target. At tt with a
2.5 ps step the band line picks band 11, whose lock point lies at 1.22 V where the varactor's curve has flattened to
about 5 MHz/V, and the fit moves to band 10 (0.77 V, 74 MHz/V). Both are from bench loop at tt on the schematic.

### Counter view against the whole counter

The fit with the counter view gives the same band, lock point and gain as the same fit with the whole counter. The
view column comes from bench loop at tt, the other from `fit_oscillator()` run outside signoff on that bench's own
header and cell netlist, with `loaded_deck(..., full_counter=True)`. Both are on the schematic at a 5 ps step. The
two fits chose the same presets, so each row compares two runs at one setting.

| Fit run (band, preset) | Whole counter | Counter view | Difference |
|---|---|---|---|
| 4, 0.900 V | 2.602927990 GHz | 2.602926448 GHz | -0.59 ppm |
| 20, 0.900 V | 2.366293912 GHz | 2.366293842 GHz | -0.03 ppm |
| 14, 0.540 V | 2.436712080 GHz | 2.436711046 GHz | -0.42 ppm |
| 14, 0.776 V | 2.442774504 GHz | 2.442790013 GHz | +6.35 ppm |
| 14, 0.830 V | 2.444870895 GHz | 2.444871145 GHz | +0.10 ppm |
| 14, 0.884 V | 2.447113154 GHz | 2.447112391 GHz | -0.31 ppm |
| 14, 1.260 V | 2.459994285 GHz | 2.459993620 GHz | -0.27 ppm |
| Band, lock point | 14, 0.85695 V | 14, 0.85697 V | |
| Gain at the lock point | 41.536 MHz/V | 41.518 MHz/V | -0.04 % |

A fit run took 81.5 s with the whole counter and 53.5 s with the view (band 14 at 0.89 V, three runs at once, other
simulations sharing the cores). The operating point and the deck's set-up take 5.5 s of a view run (the same deck
with a 10 ps transient, run alone), so the operating point was left as it is.

The runs of the counter view comparison were 27 ns long and counted after 5 ns. A 17 ns run ends before the third
divider edge (22.6 ns at band 14 and 0.89 V), so only the first divider period, from 3.0 to 12.8 ns, could be
counted. That period runs 366 ppm faster than the next one while the oscillator's amplitude settles (2.448277 GHz
against 2.447381 GHz, whole counter, tt, schematic).

The two benches that fit the oscillator at the corner gave the figures below at tt on the schematic, with other
simulations sharing the cores. The earlier runs had the whole counter in the fit and an earlier tree. Their lock
point (0.889 V) differs from the present one because of that tree, since the whole counter on the present tree
gives 0.857 V as well.

| Bench at tt | Wall time | Figures |
|---|---|---|
| loop, earlier run | 15.5 min | residual_pct 83.06 %, agreement_pct 15.00 %, fit 14, 0.889 V, 40.70 MHz/V |
| loop, counter view | 13.0 min (30 runs) | residual_pct 83.7 %, agreement_pct 18.01 %, fit 14, 0.857 V, 41.52 MHz/V |
| model, earlier run | 12.4 min | lock_time 34.03 us, phase_margin 69.47 deg, bandwidth 0.884 MHz |
| model, counter view | 8.7 min | lock_time 36.12 us, phase_margin 69.34 deg, bandwidth 0.8996 MHz |

The fit gives the oscillator keys of the model parameters file. `vco_inductance` is the coil model's inductance. The
band line gives `vco_c_unit` and the tank capacitance at band 0. Frequency alone cannot split that constant between
the fixed tank and the varactor, so `vco_c_fixed` is it less the varactor pair's small-signal differential
capacitance at half the supply, at the tank's mean voltage. `vco_tune_c` is then each point's tank capacitance less
`vco_c_fixed` and the bank's share, so the tank equation gives back every fitted frequency in the lock band.

With `--behavioural` (`make loop-behavioural`) the bench runs on the behavioural blocks, whose oscillator has no
tank or bank, so it skips the fit and takes the line given by that oscillator's own parameters. It then skips the
block fits and the model as well, and phases the reference from the behavioural pump's own current and offset.
The behavioural divider carries its own copy of the modulator, whose sequence the bench does not check, so that
start is only near the balance point.

## Block fits for the model

The bench fits the divider, the pump and the filter with the functions of `benches/model_fit.py` that bench model
uses, on the same decks and at the same lock point, and writes the whole parameters file to
`model_parameters.txt` in its run folder. The divider fit runs beside the oscillator fit. The pump and the filter
are fitted at the fit's lock point as soon as the oscillator fit ends, because the reference's phase needs the
pump's currents.

The keys below act only before lock, so the model's step response in lock cannot see them. The bench sets them
instead of fitting them, prints each with the note that it is set, and says so in the parameters file. The model
must still lock before its step at cycle 8000, or the bench fails.

| Key | Set value | What it delays |
|---|---|---|
| bias_start | 50 ns | bias_ok after en_bias |
| vco_start | 0.4 us | the oscillator's first edges after its enable |
| window_delay | 3.6 ns | the lock window's sampling, which only decides when lock asserts |

The tuning table is the oscillator fit's, five points from 0.3 to 0.7 of the supply, and no point beyond it is run.

## Start at the balance point

The loop deck starts from preset codes and voltages: the chosen band, pump code 3'b100, the offset current on, the
C1 node, the pump output and vtune at the preset, and the tank given a 0.1 V kick. The reference is a PWL source
with 100 ps edges through 50 ohm into the kit reference buffer. The detector's reset is `en_cp`, so the detector
ignores every edge until the pump is enabled.

The alignment run is the whole deck for 50 ns with the pump disabled, at the 5 ps step of the fit and at the lock
point that the fit estimated before its last round. The start run and the closed-loop pair run at 2.5 ps, where
the trapezoidal rule runs the oscillator 122 ppm slow instead of 491 ppm, so that the transistor loop's own
numerical error stays near a quarter of what the fit removes. The bench removes the alignment run's trapezoidal
error, takes the rest of its offset from the fitted curve as the loop deck's own, and places the preset where the
fitted curve plus that offset, run at 2.5 ps, gives N f_ref. The transistor loop then starts near its own balance
point, and no second alignment run is needed.

Note that the alignment run steps at 5 ps as the fit runs do. At tt it read 488 ppm slow from the trapezoidal rule
and, with that removed, 39 ppm above the fitted curve (bench loop with `signoff sim` at tt, schematic, commit
6d09f2a). Both decks step at 5 ps, so the earlier bench's
offset of 368 ppm at tt did not come from shorter time steps in the loop deck, as was thought. The fit then counted
from 5 to 27 ns, while the oscillator was still settling.

The first divider period is a partial one, and its count can differ by an oscillator cycle between presets. At
ss_hot the alignment run's first divider edge came one cycle (409 ps) later than the closed loop's. A 6 ns run of
the closed-loop deck itself, which is identical to it until the pump is enabled, therefore gives the first
divider edge, and it runs beside the pump fit. Both closed-loop runs must reproduce that edge within 5 ps.

The modulator's ratio word ahead of every divider edge from reset is the same in every run of the loop deck, because
the modulator counts divider edges. A 40-cycle run of the modulator alone, clocked once a reference period from the
same reset, gives that sequence (5 s), and the bench fails if the closed loop's ratios differ from it. From the
first edge and the sequence the bench knows every divider edge of the run at the target frequency and the
modulator's phase at every cycle, and it phases the reference so that the pump's net charge summed over the run is
zero under the fitted pump law (`pump_up`, `pump_down`, `pump_overlap`, `pump_offset`). vtune then stays near its
preset (within 0.04 V over the run at tt), and the loop is measured at the lock point that the fit describes. At tt
the first cycle's phase error is 1.77 ns, and the mean over the modulator's phases is the 1.27 ns at which the UP
pulses balance the offset current.

The pump is enabled midway between the first divider edge and the first reference edge, which leads the second
divider edge by that phase error. One warm cycle, three cycles in lock, the reference step (300 ps late) and ten
more cycles follow, so each closed-loop run lasts about 156 ns.

The run with the step and the run without it are independent decks, so they run side by side as two single-thread
ngspice processes.

## Model on the same step

`step_response()` of `benches/model.py` runs the model twice from reset on the bench's parameters file, with and
without a 300 ps reference step at cycle 8000, and gives the difference of the phase errors less its mean over the
three cycles before the step. The transistor response is taken the same way. `agreement_pct()` of
`benches/model_measure.py` gives the largest difference of the two over the ten cycles after the step, as a share
of the model's correction at the tenth. The log lists, for every cycle, the phase errors of both transistor runs
and the two step responses side by side.

The model runs on the parameters file exactly as the block fits give it, with no value taken from the transistor
loop, and that agreement is agreement_pct. Beside it the bench runs a second model as a diagnostic only, whose fixed
tank capacitance (`vco_c_fixed`) is moved so that the tank gives N f_ref at the unstepped transistor run's mean
vtune in the fitted band. Its agreement is agreement_aligned_pct, its residual model_aligned_residual_pct, and the
fitted tank's error at that vtune is tank_offset_ppm. Its parameters file is `model_aligned/model_parameters.txt`.
The aligned model takes the transistors' lock point, so it never sets the row. The bench also reads where the
model's own search and acquisition locked, from the last modulator period of its unstepped run.

Before the present bench, the row was judged on the aligned model, with the fit runs read before the varactor bias had
settled and without the trapezoidal correction. The table below was computed with the same model build from the
transistor step responses and parameters files that four runs of that bench left: the whole CI run at tt and
ss_hot (before the divider hold), and two `signoff sim` runs at ff_cold after it.

| Run | Tank offset at the transistors' vtune | Agreement, fitted point | Agreement, transistors' point | Residual: transistors, model at their point |
|---|---|---|---|---|
| tt, whole CI run, vtune 0.866 V | -421 ppm | 9.30 % | 5.24 % | 82.07 %, 81.07 % |
| ss_hot, whole CI run, vtune 0.811 V | -262 ppm | 2.52 % | 1.34 % | 84.00 %, 83.82 % |
| ff_cold, `signoff sim`, vtune 0.865 V | -585 ppm | 36.38 % | 14.80 % | 89.77 %, 87.99 % |
| ff_cold, `signoff sim` of a two-process bench, vtune 0.894 V | -265 ppm | 26.64 % | 19.28 % | 88.20 %, 85.38 % |

The bench also prints the ten-cycle residual of the linear loop of `benches/loop_linear.py` with the fitted pump and
filter and the gain of the fitted tank equation at the fit's lock point, and that gain at the unstepped transistor
run's mean vtune (lock_gain_mhz_per_v).

## Figures

| Figure | Meaning |
|---|---|
| count_errors | Divider periods, in both runs, whose oscillator count differs from the ratio that the modulator presented at the period's first edge |
| residual_pct | Phase error left after ten cycles as a share of the 300 ps step, from the difference between the run with the step and the same run without it |
| residual_less_modulator_pct | The same from the stepped run alone, with the modulator's accumulated phase subtracted, printed for comparison only |
| agreement_pct | Largest difference between the model's and the transistors' step responses over the ten cycles, as a share of the model's correction at the tenth, with the model as its block fits give it |
| tank_offset_ppm, agreement_aligned_pct, model_aligned_residual_pct | Diagnostic only: the fitted tank's frequency error at the transistors' lock point, and the agreement and residual of the model moved there |
| model_residual_pct, linear_residual_pct | The residual of the model and of the linear loop from the same fits |
| model_lock_band, model_lock_vtune_v, model_lock_gain_mhz_per_v | Band and mean vtune at which the model locked, and the fitted tank equation's gain there |
| lock_vtune_v, lock_gain_mhz_per_v | Mean vtune over the measured cycles of the unstepped run, and the fitted tank equation's gain there |
| loop_trapezoidal_ppm | The trapezoidal rule's frequency error at the unstepped closed-loop run's own time steps over the measured cycles |
| align_trapezoidal_ppm, align_true_offset_ppm | The alignment run's trapezoidal error, and its frequency with that error removed against the fitted curve at the same preset |
| power_mw | Supply power of the analog top level over the measured cycles (the modulator's buffers and the output load are on another supply) |
| devices_analog, devices_deck | Devices in `pll`, and in the whole deck |
| fit_band, fit_vtune_v, kvco_mhz_per_v | The band, the lock point's mean vtune and the gain there, from the loaded fit |
| ngspice_runs, ngspice_most_at_once | ngspice runs that the bench made, block fits included, and the most that ran at one time |
| ngspice_cpu_minutes | CPU time of every ngspice process of the bench, user and system, from the kernel's accounting of each process as it exits (`os.wait4`) |
| bench_wall_minutes | The bench's wall time |

The counts come from `benches/count.py`, which also fails a run whose oscillator edges show a gap or a glitch.
The log gives each run's and each block fit's wall time (the lock window's fit is twelve runs in one entry) and
the bench's total.

The step response is taken as a difference of two runs because the modulator moves the phase error by up to a
nanosecond each cycle, and the loop's answer to that movement does not cancel in a single run. Both runs are the
same deck until the step, so their phase errors agree exactly before it.

The divider loads the ratio at a fixed state, and the period that starts at a `div_clk` rising edge has the ratio
that r4..r0 carry at that edge. The modulator holds its reset ratio (24) for the first three edges after reset.

## Results

The present bench gave the figures below, one corner at a time with
`signoff sim signoff/nicfracn.toml loop --corner C -j 2` on the schematic netlists (876 devices in the deck), while
other simulations loaded the eight cores to a load average of about 8. The run at tt was made on commit 6d09f2a and
the run at ff_cold on commit 9085c94, whose code is the same. The run at ss_hot was made on commit fa1039d, which
adds the model's lock point to the log and drops a divider edge that a fit run ends on (a case that stopped the
first run at ss_hot and did not arise at tt or ff_cold). Every figure of the transistor loop comes from the
schematic, and every model figure from the model on the block fits of the same run. A second run at ff_cold on
commit f243be7 (the code of fa1039d) gave every figure the same to the last digit and printed the model's lock
point. At ff_cold the fit moves from band 19 to band 20, which adds two runs.

| Figure | tt | ff_cold | ss_hot |
|---|---|---|---|
| count_errors | 0 | 0 | 0 |
| residual_pct | 82.85 % | 75.24 % | 84.15 % |
| model_residual_pct, linear_residual_pct | 81.48 %, 81.17 % | 86.50 %, 74.66 % | 83.67 %, 83.78 % |
| agreement_pct (row agreement, at most 20 %) | 7.40 % | 83.42 %, missed | 2.93 % |
| agreement_aligned_pct, model_aligned_residual_pct, tank_offset_ppm (diagnostic) | 6.80 %, 81.60 %, -68 | 83.91 %, 86.54 %, -310 | 2.87 %, 83.68 %, -119 |
| lock_vtune_v (preset), lock_gain_mhz_per_v | 0.846 V (0.856 V), 37.05 | 1.152 V (1.169 V), 41.78 | 0.788 V (0.797 V), 38.08 |
| fit_band, fit_vtune_v, kvco_mhz_per_v | 14, 0.851 V, 37.49 | 20, 1.170 V, 41.84 | 8, 0.796 V, 37.97 |
| align_trapezoidal_ppm, align_true_offset_ppm, loop_trapezoidal_ppm | -488, 39, -123 | -463, 141, -123 | -492, 106, -123 |
| power_mw | 9.880 | 10.963 | 9.139 |
| ngspice_cpu_minutes, bench_wall_minutes | 34.07, 19.50 (16 runs) | 42.94, 24.63 (18 runs), second run 36.06, 19.08 | 35.91, 18.64 (16 runs) |
| ngspice_most_at_once | 2 | 2 | 2 |
| model_lock_band, model_lock_vtune_v, model_lock_gain_mhz_per_v | not printed | 19, 0.686 V, 21.82 (second run) | 8, 0.794 V, 37.92 |

### Agreement at ff_cold

At ff_cold the row is missed. The transistor loop and the linear loop from the fits agree (75.24 % against
74.66 %), but the model leaves 86.50 %, and moving its tank to the transistors' vtune changes that by 0.04 point, so
the miss does not come from the model's frequency at the transistors' lock point. With the trapezoidal correction and
the later count, the fitted frequencies at ff_cold rose by about 500 ppm against the earlier fit. The lock point in
band 19 fell from 0.918 V to about 0.66 V, where the varactor's gain is low (U3), and the fit moved to band 20
(1.170 V, 41.8 MHz/V). The model's own search, however, keeps band 19. A model run outside
signoff (`model_comparison()` of commit 68600d3) on a parameters file rebuilt from the run's log (the oscillator table and the pump as printed, the filter
and the divider from `tests/cases/model_params_tt.txt`, the set keys as in the bench) locked in band 19 at 0.687 V
and left 85.07 %. The fitted table has no point there, only its segment from 0.567 to 1.089 V (21.8 MHz/V). The
rebuilt file's tank is 310 ppm low at the transistors' vtune, as in the bench. The transistor loop is placed in the
fit's band, so the two loops were compared in different bands and at gains two times apart. The second run at ff_cold
printed the same from the bench itself: model_lock_band 19, model_lock_vtune_v 0.6863 V and
model_lock_gain_mhz_per_v 21.82. The row can hold at
ff_cold once the fit's band and points follow the band that the search keeps, or once the varactor's gain is
flatter (U3) and the table runs from rail to rail (U11).

The attempts at ff_cold with the model as its fits give it are listed below.

| Attempt | Run | agreement_pct |
|---|---|---|
| Fit counted from 5 to 27 ns without correction, closed loop at 5 ps, fit in band 19 | whole CI run of the commit "Loop bench: the model runs at the transistors' lock point" | 36.30 % |
| The same on two processes with a 27 ns alignment run | `signoff sim` at ff_cold of that branch | 26.64 % |
| Fit counted from 30 to 52 ns with the trapezoidal correction, closed loop at 2.5 ps, fit in band 20 | `signoff sim` at ff_cold, commit 9085c94 | 83.42 % |
| The same with the three-section varactor, the tied bank and the fit from rail to rail, fit and model search both in band 16 | whole CI run of commit a89b7df | 3.62 % (4.61 % at tt, 5.48 % at ss_hot) |
| The same with the tuning monitor in the deck and its gates in the filter's fit | whole CI run of commit 5bb9d69 | 2.48 % (3.18 % at tt, 3.08 % at ss_hot) |

### With the tuning monitor

The whole CI run of commit 5bb9d69 was the first with the tuning monitor in `pll` (778 devices in the deck, 22
ngspice runs a corner). Its figures, on the schematic netlists:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| count_errors | 0 | 0 | 0 |
| residual_pct | 81.62 % | 83.98 % | 77.15 % |
| model_residual_pct, linear_residual_pct | 81.02 %, 81.38 % | 83.47 %, 83.59 % | 76.94 %, 77.21 % |
| agreement_pct, agreement_aligned_pct | 3.18 %, 3.31 % | 3.08 %, 3.40 % | 2.48 %, 2.33 % |
| fit_band, fit_vtune_v, lock_vtune_v | 11, 0.934 V, 0.949 V | 5, 0.854 V, 0.869 V | 16, 0.957 V, 0.970 V |
| model_lock_band, model_lock_vtune_v, lock_gain_mhz_per_v | 11, 0.933 V, 40.90 | 5, 0.853 V, 43.33 | 16, 0.954 V, 42.82 |
| power_mw | 10.005 | 9.247 | 11.127 |
| ngspice_cpu_minutes, bench_wall_minutes | 76.72, 66.69 | 72.05, 64.00 | 80.94, 69.01 |

The step responses in ps, cycle 0 being the step's own edge:

| Cycle | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| Transistors, tt | -299.2 | -297.4 | -293.7 | -289.3 | -283.6 | -277.7 | -270.3 | -263.6 | -256.3 | -248.6 |
| Model, tt | -299.2 | -297.2 | -293.8 | -288.9 | -283.0 | -276.5 | -269.3 | -261.1 | -253.7 | -244.4 |
| Transistors, ss_hot | -299.4 | -298.1 | -295.2 | -291.6 | -286.7 | -281.4 | -274.4 | -267.8 | -260.4 | -252.5 |
| Model, ss_hot | -299.5 | -298.0 | -295.3 | -291.6 | -286.4 | -281.0 | -274.3 | -267.2 | -259.3 | -251.0 |
| Transistors, ff_cold | -298.6 | -295.4 | -289.3 | -282.4 | -273.9 | -265.2 | -254.7 | -245.4 | -235.7 | -225.7 |
| Model, ff_cold | -299.3 | -297.6 | -294.5 | -291.2 | -286.3 | -281.7 | -276.4 | -271.2 | -264.9 | -259.5 |

The earlier bench judged agreement on the aligned model. The whole CI run of its commit "Loop bench: the model runs
at the transistors' lock point" gave the figures below in its spec group (schematic netlists, 876 devices in the
deck, eight shared cores). There, agreement_pct is the aligned model's and agreement_fitted_point_pct the model's as
fitted.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| count_errors | 0 | 0 | 0 |
| residual_pct | 82.08 % | 84.01 % | 89.75 % |
| model_residual_pct, linear_residual_pct | 81.10 %, 80.26 % | 83.82 %, 83.54 % | 87.98 %, 87.42 % |
| agreement_pct | 5.21 % | 1.31 % | 14.72 % |
| tank_offset_ppm, agreement_fitted_point_pct | -420, 9.29 % | -262, 2.48 % | -585, 36.30 % |
| lock_vtune_v, lock_gain_mhz_per_v | 0.866 V, 38.73 | 0.811 V, 38.21 | 0.865 V, 20.75 |
| fit_band, fit_vtune_v, kvco_mhz_per_v | 14, 0.892 V, 39.83 | 8, 0.828 V, 37.50 | 19, 0.918 V, 30.19 |
| power_mw | 9.880 | 9.138 | 10.980 |
| Bench wall time | 21.8 min (21 runs) | 21.4 min (21 runs) | 23.2 min (21 runs) |

At ff_cold the closed loop settles 53 mV below the fit's lock point, where the fitted gain is a third lower, and
corrects the least of the three corners.

The earlier figures below are kept for comparison. Bench loop on the schematic netlists, 738 devices in the deck, 5 ps step, run alone with `signoff sim` while other
simulations loaded the machine (load average 7 to 9 on eight cores).

| Figure | tt | ss_hot |
|---|---|---|
| count_errors | 0 | 0 |
| residual_pct | 83.06 % | 82.64 % |
| model_residual_pct | 80.07 % | 81.01 % |
| linear_residual_pct | 80.24 % | 80.79 % |
| agreement_pct | 15.00 % | 8.55 % |
| lock_vtune_v (preset) | 0.862 V (0.874 V) | 0.829 V (0.840 V) |
| lock_gain_mhz_per_v | 39.68 | 36.97 |
| power_mw | 9.211 | 8.773 |
| fit_band, fit_vtune_v, kvco_mhz_per_v | 14, 0.889 V, 40.70 | 8, 0.851 V, 35.68 |
| Pump fit (up, down, offset, overlap) | 255.7 uA, 261.8 uA, 32.07 uA, 529 ps | 263.9 uA, 270.9 uA, 32.54 uA, 722 ps |
| Bench wall time | 15.5 min (30 runs) | 16.2 min (30 runs) |

At ff_cold the bench then waited for the oscillator's operating point.

The step responses in ps, cycle 0 being the step's own edge:

| Cycle | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| Transistors, tt | -299.2 | -297.3 | -293.6 | -289.3 | -283.7 | -277.9 | -270.6 | -264.0 | -256.8 | -249.2 |
| Model, tt | -299.2 | -296.8 | -293.4 | -287.7 | -282.0 | -274.0 | -266.8 | -257.8 | -248.8 | -240.2 |
| Transistors, ss_hot | -299.4 | -297.8 | -294.5 | -290.5 | -285.1 | -279.3 | -271.6 | -264.4 | -256.5 | -247.9 |
| Model, ss_hot | -299.5 | -297.6 | -294.4 | -290.0 | -284.4 | -277.2 | -269.9 | -261.0 | -252.6 | -243.0 |

The whole `signoff run` of the README's results, with the earlier start, gave the figures below (tt and ss_hot,
738 devices, eight shared cores).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| count_errors | 0 | 0 | no value, time-out |
| residual_pct | 85.44 % | 82.61 % | no value |
| power_mw | 9.195 | 8.767 | no value |
| fit_band | 14 | 8 | |
| fit_vtune_v | 0.889 V | 0.861 V | |
| kvco_mhz_per_v | 40.70 | 35.77 | |
| Bench wall time | 23.0 min | 25.1 min | past 30 min |

## Why the earlier start corrected less than the model

In that whole run the model and the linear loop from the fits left 79.9 % and 79.8 % of the step at tt, against
85.4 % on transistors. To find why, both closed-loop decks of that run were rerun with the filter nodes, the
varactor's gate and bias nodes and the tank recorded, and the difference of the two runs was split into the pump's
charge per cycle and the oscillator's frequency per volt of vtune. The pump fit was rerun as the net charge per
cycle against the input offset. All figures are schematic, tt.

| Quantity | From the fits | In the transistor loop |
|---|---|---|
| Pump gain | 257.6 uA static, 255.7 uA up and 261.8 uA down from the charge fit | 246 to 263 uA (charge difference over phase error difference, cycles 0 to 8) |
| Oscillator gain | 40.7 MHz/V at 0.889 V | 28.3 to 29.7 MHz/V, with vtune at 0.76 to 0.80 V |
| vtune | preset 0.874 V | 0.854 V at 40 ns, 0.796 V at 80 ns, 0.769 V at 120 ns |

The earlier start phased the reference from the few modulator cycles of the alignment run and aimed at 12 % of a
period, so the UP pulses averaged 0.64 ns instead of the 1.27 ns that balances the offset current. The mean current
of about -16 uA then held the pump output about 0.14 V below the C1 node through R1, and vtune settled 0.1 V below
its preset, where the varactor's curve flattens to about 29 MHz/V. The linear loop gives 79.8 % with the fitted
figures, 79.8 % with the pump's charge fit, and 85.5 % with the gain of 29 MHz/V, against 85.4 % on transistors.
The filter and the divider delay were not measured separately in the loop, but with the measured pump and oscillator
gains the linear loop already reproduces the transistors within 0.1 point, so they leave no gap of their own.

With the balanced start the transistor loop holds vtune within 0.04 V of the preset and leaves 83.06 %, 2.8 points
above the linear loop (80.24 %). At ss_hot the gap is 1.9 points (82.64 % against 80.79 %). The remaining gap comes
from the varactor's gate bias. The gates are biased through 10 kohm from a divider node that carries 1.8 pF and sees
about 100 kohm, so a change of vtune on the wells pulls the gates along for a few hundred nanoseconds. In the
earlier runs the gate followed vtune by 17 % and the bias node by 11 % over the ten cycles, and in the balanced runs
the oscillator's frequency difference per volt of vtune difference is 31.7 MHz/V in the first cycle after the step
and 33.2 to 33.9 MHz/V after that, against the fitted 39.7 MHz/V. The linear loop with 33.5 MHz/V leaves 83.22 %.
The static fit cannot see this, and the model parameters file has no key for it, so the model and the linear loop
use the static curve. A vtune step on the oscillator alone (band 14, vtune driven through 100 ohm from 0.874 to
0.894 V, compared with the same run without the step) shows the same lag: 31 MHz/V 1 ns after the step, 37.5 MHz/V
after 40 ns and still rising.

## Time step and run time

The fit runs, the divider, pump and filter fits and the alignment run use a largest time step of 5 ps (about 80
steps an oscillator cycle), and the start run and the closed-loop pair use 2.5 ps. The fit removes the trapezoidal
rule's error from every point, so its step only sets its cost. The closed loop's error cannot be removed that way,
so its step is chosen to keep that error small: 122 ppm at 2.5 ps, which at 37 MHz/V lowers the model's lock point
by about 8 mV against the transistors'. The bench prints the closed loop's own error over the measured cycles as
loop_trapezoidal_ppm. You can change either step by running the bench outside signoff with `--time-step-ps` or
`--closed-loop-step-ps`, with the SIGNOFF_ variables set as signoff sets them.

The bench runs at most two ngspice processes at a time. Every ngspice run, the block fits included, goes through
one runner that counts the processes, refuses a third and takes each process's user and system time from the
kernel as it reaps the process. The bench prints the sum as ngspice_cpu_minutes, and the most processes that ran at
once. The model's build and runs are not ngspice and are not counted. The runs of bench loop at tt (`signoff sim`,
schematic, commit 6d09f2a, other simulations loading the eight cores to a load average of about 8) took the times
below.

| Run | Wall time |
|---|---|
| Modulator sequence, divider fit, varactor capacitance | 2.6 s, 8.8 s, 0.2 s, beside the fit |
| Band line round (two runs) | 69 s |
| Bracket round (two runs) | 73 s |
| Last fit round (three runs) and the alignment run, on two processes | 98, 109 and 81 s, and 161 s |
| Pump and filter fits beside the start run | 21 s and 0.4 s, 43 s |
| Closed-loop pair at 2.5 ps | 714 and 734 s |
| Model runs and agreement | 2 s |
| Bench | 19.5 min wall, 34.07 ngspice CPU minutes (16 runs) |

The closed-loop pair takes 63 % of the wall time and 70 % of the CPU time. At 5 ps each of its runs took about
8 minutes, but its oscillator then runs 490 ppm slow against the model's, which moves the transistors' lock point
about 30 mV above the model's at tt.

Before this bench, every run used 5 ps. That step was adopted after the whole bench ran at tt with 2.5 ps and with
5 ps, the same start sequence and the same band, before the varactor was centred and with a deck of fewer devices.
Count errors agreed and the residual differed by 0.8 of a point.

| Step | count_errors | residual_pct | fit_vtune_v | Closed-loop runs, side by side | Bench wall time |
|---|---|---|---|---|---|
| 2.5 ps | 0 | 68.36 % | 0.770 V | 6.8 min | 15.1 min (14 runs) |
| 5 ps | 0 | 67.54 % | 0.782 V | 4.7 min | 9.7 min (12 runs) |

Three ways to shorten the earlier bench were tried at tt and ff_cold, on a branch whose bench ran two ngspice
processes instead of three. None was kept.

| Attempt | Result |
|---|---|
| Closed-loop pair at 8 ps instead of 5 ps (tt) | Counts the same and residual within 0.74 point, but agreement moved by 3.0 points (6.13 % against 9.15 %), because the 8 ps oscillator runs about 500 ppm slower and moves the lock point 31 mV |
| KLU instead of Sparse | Closed-loop pair 273 and 290 s against 504 and 508 s, bench 11.4 min alone at tt, but at ff_cold a closed-loop run stopped at 83 ns with the varactor's expression overflowing |
| Alignment run of 27 ns instead of 50 ns, block fits after the closed loop, two processes | Alignment 56 to 75 s against 338 s in the whole CI run, but the bench took 17.4 min alone at tt on Sparse, since two processes cannot run the fits beside the pair |

The present bench no longer fits the bias start, the oscillator start (a 1.2 us run, the longest block fit) or the
lock window (twelve short runs), since they act only before lock.

### Run time with the tuning monitor

Bench loop took 35.0 to 39.5 minutes a corner (38.3 to 44.1 ngspice CPU minutes) inside the whole CI run of a89b7df,
and 64.0 to 69.0 minutes (72.1 to 80.9 CPU minutes) inside that of 5bb9d69, the first with the tuning monitor in
`pll`. Most of that rise came from the machine's load. The monitor and the flops on its outputs cost the closed
loop about a sixth of its CPU time, in proportion to the equations they add, and change neither its time points nor
its iterations.

The closed-loop deck with the step (`loop.sp`) of bench loop at tt (`signoff sim signoff/nicfracn.toml loop --corner
tt -j 2`, work tree before commit dca9254, schematics) was rerun by hand with `ngspice -b`, one thread a run, with
`rusage all` after the transient. Two diagnostic copies were run beside it. In the first, the monitor is only its gate
load on vtune and `ib`, as in the fit decks. The second also leaves out the two synchroniser flops on the monitor's
outputs. Neither copy is a bench deck, because the closed loop keeps the whole cell. The deck as it stands and the
first copy ran side by side. The second copy ran next, beside another run, with the machine at the same load
average of about 5.5.

| Closed-loop run at tt, 155 ns at 2.5 ps | Deck as it stands | Monitor as its gate load | No monitor and no flops |
|---|---|---|---|
| Circuit equations | 4060 | 3846 | 3554 |
| Transient timepoints (rejected) | 62303 (0) | 62303 (0) | 62303 (0) |
| Transient iterations | 197572 | 197491 | 197491 |
| Matrix load time | 286.6 s | 260.3 s | 242.5 s |
| Matrix factor and solve time | 97.5 s | 92.1 s | 83.6 s |
| CPU time | 436.7 s | 399.0 s | 368.8 s |

Every run steps at the largest step throughout, at about 3.2 iterations a time point, so the monitor forces no short
step and slows no convergence. Each time point costs more in proportion to the equations: the cell adds 9 % to the
run and the two flops about 8 % more. In the run as it stands both outputs stay at their rails. vtune ripples by
143 mV peak to peak at the reference rate, which moves the high comparator's first stage (`high_first`) by 88 mV and
the ladder taps by 15 to 20 mV, with no output edge. The divider edges of the deck as it stands and of the first copy
differ by less than 1 ps over the run.

One oscillator fit run (band 11 at 0.909 V, 52 ns at 5 ps, from the same bench run) was compared in the same way. The
fit decks carry the monitor as its gate load, and until commit dca9254 they also carried the two flops.

| Fit run at tt | Circuit equations | Transient timepoints | CPU time |
|---|---|---|---|
| Gate load and flops (before dca9254) | 3012 | 10408 | 53.3 s, and 61.2 s in a second run |
| No monitor and no flops | 2695 | 10408 | 48.4 s, beside the first run |
| Gate load without the flops (from dca9254) | 2720 | 10408 | 57.1 s, beside the second run |

The gate load view already holds both bits low through 10 kohm, and nothing in a fit reads them, so the flops were
taken out of the fit decks (`loaded_deck` in `benches/oscillator_fit.py`). That saves about 7 % of every fit run in
benches loop, model and settle, and it moved no divider edge of the fit run by more than 10 fs.

In the whole CI run of 5bb9d69 the same closed-loop deck also took 62303 time points, so its step control was the
same as here, but each run of bench loop took three to six times its wall time here. During its first 35 minutes
eight benches ran at once (loop at three corners, settle at three, model at two), each with up to two ngspice
processes, so up to 16 processes shared the eight cores. Bench settle, whose decks gained only the monitor's gate load
and the flops, rose from 19.3 to 20.8 CPU minutes a corner in the run of a89b7df to 28.9 to 34.3 in that of 5bb9d69.
The load therefore raised the CPU time of nearly the same work by about 1.4 to 1.8 times, and the monitor's sixth of the
closed loop and tenth of the fits account for the rest of bench loop's rise.

| Run of bench loop at tt | `signoff sim` alone, commit dca9254 (fits without the flops) | Whole CI run of 5bb9d69 |
|---|---|---|
| Band line round (two runs) | 66.3 and 65.8 s | 347.1 and 334.4 s |
| Bracket round (two runs) | 57.2 and 67.8 s | 305.9 and 307.2 s |
| Last fit round (three runs) and the alignment run | 53.5, 57.3 and 52.4 s, and 101.5 s | 318.9, 282.4 and 205.0 s, and 530.6 s |
| Six rail-to-rail fit runs | 47.4 to 55.3 s each | 155.1 to 237.6 s each |
| Pump fit and start run | 13.5 and 24.9 s | 34.6 and 75.5 s |
| Closed-loop pair | 467.1 and 478.7 s | 1839.1 and 1896.5 s |
| Bench | 15.80 min wall, 30.37 ngspice CPU minutes (22 runs) | 66.69 min wall, 76.72 ngspice CPU minutes (22 runs) |

Bench loop on commit dca9254 (`signoff sim signoff/nicfracn.toml loop --corner CORNER -j 2`, schematics, run alone
with other simulations holding the load average at 5 to 7) gave the figures of the CI run of 5bb9d69 within a
hundredth of a point.

| Figure | tt, dca9254 alone | tt, CI of 5bb9d69 | ff_cold, dca9254 alone | ff_cold, CI of 5bb9d69 |
|---|---|---|---|---|
| count_errors (rows lock, lock_tt) | 0 | 0 | 0 | 0 |
| residual_pct (rows correction, correction_tt) | 81.62 % | 81.62 % | 77.15 % | 77.15 % |
| agreement_pct (row agreement) | 3.18 % | 3.18 % | 2.47 % | 2.48 % |
| power_mw (row power) | 10.005 | 10.005 | 11.127 | 11.127 |
| fit_band, fit_vtune_v, lock_vtune_v | 11, 0.9344 V, 0.9486 V | 11, 0.934 V, 0.949 V | 16, 0.9572 V, 0.9696 V | 16, 0.957 V, 0.970 V |
| ngspice_cpu_minutes, bench_wall_minutes | 30.37, 15.80 | 76.72, 66.69 | 28.77, 15.09 | 80.94, 69.01 |

The loop decks (the alignment run, the start run and the closed-loop pair) now use KLU, which cut the closed loop's
CPU time by a fifth at tt and ff_cold with the same time points. The failure of KLU recorded above was met on an
earlier deck. The present one ran clean on KLU in bench loop at every corner. The bench alone takes 13 to 16 minutes a corner,
and the closed-loop pair about half of that, so it cannot meet 15 minutes inside a whole CI run that puts two ngspice
processes on every core. The cell must stay whole in the closed loop, and a sixth of the closed loop's CPU time is
the share that remains of the monitor and its flops.

The attempts are listed below. The hand runs use the decks of the bench runs named in the table, run outside signoff
with `ngspice -b` on one thread.

| Attempt | Run | Result |
|---|---|---|
| Monitor as its gate load in the closed loop (diagnostic only) | Closed-loop deck of bench loop at tt, work tree before commit dca9254 | 399.0 s CPU against 436.7 s, the same 62303 time points |
| Neither the monitor nor its flops in the closed loop (diagnostic only) | The same deck | 368.8 s CPU |
| Fit decks without the synchroniser flops, kept | Fit run in band 11 at 0.909 V of that bench run, then bench loop at tt and ff_cold on commit dca9254 | Fit run 57.1 s against 61.2 s. Bench 15.80 and 15.09 minutes wall, 30.37 and 28.77 CPU minutes, alone |
| KLU instead of Sparse in the closed loop, by hand | Closed-loop deck of bench loop at tt, work tree before commit dca9254, with `.options klu` | 363.1 s CPU against 436.7 s on Sparse in an earlier pair of runs, the same time points, divider edges within 7 fs |
| The same at ff_cold, side by side with Sparse | Closed-loop deck of bench loop at ff_cold, commit dca9254 | 367.3 s CPU against 452.1 s, 62452 time points and 207322 iterations in both, divider edges within 12 fs |
| Every loop deck on KLU, kept | Bench loop at tt on commit 0c4cc1c, alone | Closed-loop pair 332.1 and 339.3 s, alignment run 64.0 s. Bench 12.77 minutes wall, 24.90 CPU minutes (22 runs), with count_errors 0, residual_pct 81.62 %, agreement_pct 3.18 % and power_mw 10.005 as on Sparse, and lock_vtune_v 0.9488 V against 0.9486 V |
| The same | Bench loop at ff_cold on commit f5ac313, alone | Closed-loop pair 362.7 and 348.5 s. Bench 13.49 minutes wall, 25.82 CPU minutes (22 runs), with count_errors 0, residual_pct 77.14 % (77.15 % on Sparse), agreement_pct 2.47 % and power_mw 11.127 |
| The same | Bench loop at ss_hot on commit 0c4cc1c, alone | Closed-loop pair 366.8 and 358.8 s. Bench 13.10 minutes wall, 25.30 CPU minutes (22 runs), with count_errors 0, residual_pct 83.98 %, agreement_pct 3.08 % and power_mw 9.247 as in the CI run of 5bb9d69 |


In the whole CI run of 7fa4435, with the loop decks on KLU and the extracted prescaler in every deck, bench loop took
24.9, 24.3 and 25.4 minutes of wall time at tt, ss_hot and ff_cold (28.9, 27.6 and 29.2 ngspice CPU minutes), with
count_errors 0, residual_pct 81.62, 83.98 and 77.14 %, agreement_pct 2.85, 2.99 and 2.66 % and power_mw 10.213 at tt.
