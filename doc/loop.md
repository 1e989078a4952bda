# Transistor loop

The loop bench (`benches/loop.py`, bench `loop`) runs the whole PLL on transistors at N = 24.46 with the modulator
acting. Every analog block is its leaf schematic, the levels above are `spice/vco.spice`, `spice/divider.spice` and
`spice/pll.spice`, and the modulator is the RTL itself, compiled by Verilator and co-simulated through d_cosim. Its
ratio reaches the divider through kit buffers. The same command runs at every corner, from the header and cell
netlist that signoff gives it.

## Fits at the corner

Before the loop is closed, the bench measures what it needs from the blocks at the corner.

1. The oscillator alone, with a 20 uA bias sink, finds the band nearest 2.446 GHz at half the supply by a binary
   search over the five band bits, and then the two neighbours.
2. The oscillator with its real loads (divider at ratio 24, output buffer, 100 fF and a clkbuf_4) is run at two
   tuning voltages 40 mV apart. The tuning voltage for 2.446 GHz and the gain come from those two points. Each run
   lasts 30 ns and counts over its last 12 ns, because the tail filter settles over tens of nanoseconds.
3. The whole deck runs for 50 ns with the pump disabled. It gives the divider's edges and the true frequency, and the
   tuning voltage is corrected along the secant until the frequency is within 50 ppm (three runs at most).

## Start from the preset state

The loop deck starts from preset codes and voltages: the chosen band, pump code 3'b100, the offset current on, the
C1 node, the pump output and vtune at the fitted voltage, both detector flops low, and the tank given a 0.1 V kick.
The reference is a PWL source with 100 ps edges through 50 ohm into the kit reference buffer.

The first divider edge that can be matched gets a reference edge 1.2 ns plus the buffer delay ahead of it, so the
detector starts with a clean pair. The pump is enabled 2 ns after that pair. The periodic reference then follows,
phased from the pre-run so that the reference leads the divider by the offset current's 12 % of a period. Three warm
cycles let the pump's cascodes settle after its enable. Three cycles in lock follow, then the reference steps 300 ps
late and ten more cycles run.

Note that this start is not the loop's exact equilibrium. The phase is set from a few pre-run cycles of the
modulator's sequence, so the pulse width differs from the equilibrium by a few hundred picoseconds and the phase
drifts by about 12 ps a cycle at tt.

## Figures

| Figure | Meaning |
|---|---|
| count_errors | Divider periods, in both runs, whose oscillator count differs from the ratio that the modulator presented at the period's first edge |
| residual_pct | Phase error left after ten cycles as a share of the 300 ps step, from the difference between the run with the step and the same run without it |
| residual_less_modulator_pct | The same from the stepped run alone, with the modulator's accumulated phase subtracted, printed for comparison only |
| power_mw | Supply power of the analog top level over the measured cycles (the modulator's buffers and the output load are on another supply) |
| devices_analog, devices_deck | Devices in `pll`, and in the whole deck |
| fit_band, fit_vtune_v, kvco_mhz_per_v | The band, tuning voltage and gain that the fits found |

The step response is taken as a difference of two runs because the modulator moves the phase error by up to a
nanosecond each cycle, and the loop's answer to that movement does not cancel in a single run. Both runs are the
same deck until the step, so their phase errors agree exactly before it. At tt the single-run figure reads -44.7 %
where the difference reads 68.2 % (bench loop at tt, schematic).

The divider loads the ratio at a fixed state, and the period that starts at a `div_clk` rising edge has the ratio
that r4..r0 carry at that edge. The modulator holds its reset ratio (24) for the first three edges after reset.

## Run time

At tt the bench makes 15 ngspice runs. The two closed-loop runs take about 7 minutes each at a 2.5 ps largest
step (about 160 steps an oscillator cycle), and the whole bench 17 minutes on one thread.
