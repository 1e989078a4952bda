# Transistor loop

The loop bench (`benches/loop.py`, bench `loop`) runs the whole PLL on transistors at N = 24.46 with the modulator
acting. Every analog block is its leaf schematic, the levels above are `spice/vco.spice`, `spice/divider.spice` and
`spice/pll.spice`, and the modulator is the RTL itself, compiled by Verilator and co-simulated through d_cosim. Its
ratio reaches the divider through kit buffers. The same command runs at every corner, from the header and cell
netlist that signoff gives it.

## Oscillator fit

Before the loop is closed, the bench fits the oscillator at the corner with `benches/oscillator_fit.py`, which the
model bench calls as well. Every fit run is the loop deck's analog top level `pll` with the pump disabled, the
ratio held at 24 through 1 kohm, the reference input held low, the output buffer driving 100 fF and a kit
clkbuf_4, and the modulator's clock pin on `div_clk`. The bias cell biases the oscillator as in the loop. vtune is
preset on the loop filter's nodes exactly as in the loop deck, and the run then holds it on the filter
capacitors. Each run lasts 27 ns. Its frequency is counted over whole divider periods after 5 ns, which cancels
the pulling that the divider's own edges cause within a period, and the mean vtune over the same periods is
taken as the run's tuning voltage.

The fit works in three rounds, with at most two ngspice processes at a time.

1. Bands 4 and 20 at half the supply give the band line, the tank capacitance C = 1 / (L (2 pi f)^2) against the
   band code. The band nearest 2.446 GHz on that line is tried first.
2. That band is run at 30 % and 70 % of the supply. Through the tank equation these two points also estimate the
   lock point in each neighbour band, and the band whose lock point lies nearest mid-window is kept. A move to a
   neighbour repeats this round in the new band (at most twice). A small-signal run of the varactor cell at half
   the supply runs beside the first of these rounds.
3. Three runs 0.03 times the supply apart are placed about the lock point, estimated from the two points and the
   band line's frequency at mid-window. The first alignment run of the loop deck (below) runs beside them.

Every preset lies inside the tuning window (25 % to 75 % of the supply, less 1 % of the supply at each end), and a
run whose vtune settles outside the window stops the bench. The lock point is interpolated in the five points and
the gain is the slope at the lock point of the parabola through the three nearest points.

Note that the band kept is not always the one whose frequency at mid-window is nearest the target. At tt with a
2.5 ps step the band line picks band 11, whose lock point lies at 1.22 V where the varactor's curve has flattened to
about 5 MHz/V, and the fit moves to band 10 (0.77 V, 74 MHz/V). Both are from bench loop at tt on the schematic.

The fit writes the oscillator keys of the model parameters file to `model_parameters.txt` in the bench's run
folder. `vco_inductance` is the coil model's inductance. The band line gives `vco_c_unit` and the tank
capacitance at band 0. Frequency alone cannot split that constant between the fixed tank and the varactor, so
`vco_c_fixed` is it less the varactor pair's small-signal differential capacitance at half the supply, at the tank's
mean voltage. `vco_tune_c` is then each point's tank capacitance less `vco_c_fixed` and the bank's share, so the
tank equation gives back every fitted frequency in the lock band.

With `--behavioural` (`make loop-behavioural`) the bench runs on the behavioural blocks, whose oscillator has no
tank or bank, so it skips the fit and takes the line given by that oscillator's own parameters.

## Alignment and start from the preset state

The loop deck starts from preset codes and voltages: the chosen band, pump code 3'b100, the offset current on, the
C1 node, the pump output and vtune at the fitted preset, both detector flops low, and the tank given a 0.1 V kick.
The reference is a PWL source with 100 ps edges through 50 ohm into the kit reference buffer.

An alignment run of the whole deck for 50 ns with the pump disabled gives the divider's edges and the true
frequency. The first one runs at the lock point estimated in the fit's last round. If its frequency is more than 50
ppm from the target, the next preset comes from the fitted curve shifted by the offset that the run showed, and any
third run follows the secant of the last two (three runs at most). Note that the loop deck can read up to a few
hundred ppm faster than the fit runs at the same preset, because its co-simulation events shorten the time steps
and the trapezoidal integration's phase error falls with the step.

A kit flip-flop in the detector does not always keep its .ic state, and its DN flop can come up set within the
first nanosecond. The reference therefore starts with a lone edge 4 ns after the first divider edge, which leaves
the detector idle whichever state it came up in. The next divider edge gets a reference edge 1.2 ns plus the
buffer delay ahead of it, so the detector sees a clean pair. The pump is enabled midway between that pair's
divider edge and the next reference edge, at least 1 ns from both, and the bench checks that the next two edges
form a matched pair again. The start therefore works with today's detector and with one that is held in reset
until `en_cp` rises, which ignores the edges before it. The periodic reference follows, phased from the alignment
run so that the reference leads the divider by the offset current's 12 % of a period. Three warm cycles let the
pump's cascodes settle after its enable. Three cycles in lock follow, then the reference steps 300 ps late and ten
more cycles run.

The run with the step and the run without it are independent decks, so they run side by side as two single-thread
ngspice processes.

Note that this start is not the loop's exact equilibrium. The phase is set from a few pre-run cycles of the
modulator's sequence, so the pulse width differs from the equilibrium by a few hundred picoseconds.

## Figures

| Figure | Meaning |
|---|---|
| count_errors | Divider periods, in both runs, whose oscillator count differs from the ratio that the modulator presented at the period's first edge |
| residual_pct | Phase error left after ten cycles as a share of the 300 ps step, from the difference between the run with the step and the same run without it |
| residual_less_modulator_pct | The same from the stepped run alone, with the modulator's accumulated phase subtracted, printed for comparison only |
| power_mw | Supply power of the analog top level over the measured cycles (the modulator's buffers and the output load are on another supply) |
| devices_analog, devices_deck | Devices in `pll`, and in the whole deck |
| fit_band, fit_vtune_v, kvco_mhz_per_v | The band, the lock point's mean vtune and the gain there, from the loaded fit |
| ngspice_runs | ngspice runs that the bench made |

The counts come from `benches/count.py`, which also fails a run whose oscillator edges show a gap or a glitch.
The log gives each run's wall time and the bench's total.

The step response is taken as a difference of two runs because the modulator moves the phase error by up to a
nanosecond each cycle, and the loop's answer to that movement does not cancel in a single run. Both runs are the
same deck until the step, so their phase errors agree exactly before it.

The divider loads the ratio at a fixed state, and the period that starts at a `div_clk` rising edge has the ratio
that r4..r0 carry at that edge. The modulator holds its reset ratio (24) for the first three edges after reset.

## Results

The centred varactor, the TSPC detector, the lock window and freq_counter changed the loop deck after the first
table below was taken. The second table is the whole `signoff run` of the README's results, with all of them in
the deck (738 devices, schematic netlists, 5 ps step, eight shared cores).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| count_errors | 0 | 0 | no value, time-out |
| residual_pct | 84.73 % | 82.61 % | no value |
| power_mw | 9.192 | 8.767 | no value |
| fit_band | 14 | 8 | |
| fit_vtune_v | 0.902 V | 0.861 V | |
| kvco_mhz_per_v | 40.96 | 35.77 | |
| Bench wall time | 25.5 min | 25.1 min | past 30 min |

The residual rose from about 68 % to 85 % because the gain at the lock point fell from 72 to 41 MHz/V at tt, as the
centred varactor intends.

The first table comes from `signoff sim signoff/nicfracn.toml loop` on the schematic netlists before those changes,
one run at each corner with the 5 ps step. Three to eight other simulations shared the eight cores during these
runs, so the wall times are those of a loaded machine.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| count_errors | 0 | 0 | 0 |
| residual_pct | 67.54 % | 76.2 % | 64.77 % |
| residual_less_modulator_pct | -43.80 % | 8.54 % | -25.9 % |
| power_mw | 9.060 | 8.661 | 9.86 |
| fit_band | 10 | 4 | 16 |
| fit_vtune_v | 0.782 V | 0.740 V | 0.733 V |
| kvco_mhz_per_v | 71.7 | 52.3 | 107.1 |
| ngspice_runs | 12 | 12 | 15 |
| Bench wall time | 9.7 min | 8.7 min | 11.5 min |
| Closed-loop runs, side by side | 4.7 min | 4.5 min | 4.3 min |

At ff_cold the fit moved from band 17 to band 16, and the alignment took three runs, which adds three runs to the
usual twelve.

## Time step and run time

Every run of the bench, fits included, uses a largest time step of 5 ps (about 80 steps an oscillator cycle). It
was adopted after the whole bench ran at tt with 2.5 ps and with 5 ps, the same start sequence and the same band.
Count errors agree and the residual differs by 0.8 of a point.

| Step | count_errors | residual_pct | fit_vtune_v | Closed-loop runs, side by side | Bench wall time |
|---|---|---|---|---|---|
| 2.5 ps | 0 | 68.36 % | 0.770 V | 6.8 min | 15.1 min (14 runs) |
| 5 ps | 0 | 67.54 % | 0.782 V | 4.7 min | 9.7 min (12 runs) |

Both are bench loop at tt on the schematic. The 2.5 ps run was made outside signoff with `--time-step-ps 2.5` and
the header and netlist of a signoff run, with four to five other simulations on the machine, and it spent one more
round of fits on a band move. The 5 ps run is the one in the results above. A 10 ps step was tried before the
detector's start was fixed. Its fit runs read 0.1 to 0.2 % slower than the loop deck at the same preset, and it
was not run again.

Without a band move or a third alignment run the bench makes 12 ngspice runs: seven fit runs, the varactor's
small-signal run, two alignment runs and the two closed-loop runs. A band move adds two fit runs. At most two run at
once, each on one thread. The closed-loop pair is about half of the bench's time, the fits about a quarter.

You can compare time steps yourself by running the bench outside signoff with `--time-step-ps`, with the
SIGNOFF_ variables set as signoff sets them.
