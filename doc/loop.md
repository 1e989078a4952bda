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

The fit works in four rounds of two runs, at most two ngspice processes at a time.

1. Bands 4 and 20 at half the supply give the band line, the tank capacitance C = 1 / (L (2 pi f)^2) against the
   band code. The band nearest 2.446 GHz on that line is chosen.
2. The chosen band is run at 30 % and 70 % of the supply, and the lock point is estimated along the line between
   them. Where that estimate lies outside the tuning window (25 % to 75 % of the supply, less 1 % of the supply
   at each end), the next band towards it is tried, at most twice. A small-signal run of the varactor cell at
   half the supply runs beside this round.
3. Two runs 0.03 times the supply apart, straddling the estimate, refine it by interpolation in the four
   points.
4. Two more runs straddle the refined estimate. The first alignment run of the loop deck (below) runs beside
   them.

Every preset lies inside the window, and a run whose vtune settles outside it stops the bench. The lock point is
interpolated in the six points and the gain is the slope at the lock point of the parabola through the three
nearest points.

The fit writes the oscillator keys of the model parameters file to `model_parameters.txt` in the bench's run
folder. `vco_inductance` is the coil model's inductance. The band line gives `vco_c_unit` and the tank
capacitance at band 0. Frequency alone cannot split that constant between the fixed tank and the varactor, so
`vco_c_fixed` is it less the varactor pair's small-signal differential capacitance at half the supply, at the tank's
mean voltage. `vco_tune_c` is then each point's tank capacitance less `vco_c_fixed` and the bank's share, so the
tank equation gives back every fitted frequency in the lock band.

## Alignment and start from the preset state

The loop deck starts from preset codes and voltages: the chosen band, pump code 3'b100, the offset current on, the
C1 node, the pump output and vtune at the fitted preset, both detector flops low, and the tank given a 0.1 V kick.
The reference is a PWL source with 100 ps edges through 50 ohm into the kit reference buffer.

An alignment run of the whole deck for 50 ns with the pump disabled gives the divider's edges and the true
frequency. The first one runs at the fit's refined estimate. If its frequency is more than 50 ppm from the target,
the next preset comes from the fitted curve shifted by the offset that the run showed, and any third run follows
the secant of the last two (three runs at most). Note that the loop deck reads a few hundred ppm faster than the
fit runs at the same preset, because its co-simulation events shorten the time steps and the trapezoidal
integration's phase error falls with the step.

The first divider edge that can be matched gets a reference edge 1.2 ns plus the buffer delay ahead of it, so the
detector starts with a clean pair. The pump is enabled midway between the divider edge of the first matched pair
and the next reference edge, at least 1 ns from both, and the bench checks that the next two edges form a matched
pair again. The start therefore works with a detector that is free from the start and with one that is held in
reset until `en_cp` rises. The periodic reference follows, phased from the alignment run so that the reference
leads the divider by the offset current's 12 % of a period. Three warm cycles let the pump's cascodes settle after
its enable. Three cycles in lock follow, then the reference steps 300 ps late and ten more cycles run.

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

## Time step and run time

RESULTS

You can compare time steps yourself by running the bench outside signoff with `--time-step-ps`, with the
SIGNOFF_ variables set as signoff sets them.
