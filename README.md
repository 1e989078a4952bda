# nicfracn

nicfracn is a fractional-N PLL clock generator for a system-on-chip in SKY130. It takes a 100 MHz reference and gives
2.34 to 2.46 GHz from one 1.8 V supply (1.71 to 1.89 V, -40 to 125 C). An LC oscillator with a 5-bit capacitor bank
is divided by a 16-to-31 pulse-swallow chain whose TSPC 4/5 prescaler will be the drawn block. A MASH 1-1-1
modulator sets the ratio each reference cycle, and a transistor flop retimes the divider output to the oscillator
before the phase detector. The design's own feature is a prediction of the spurs that the oscillator makes by
coupling onto the divider output, from the capacitance extracted from the drawn prescaler. Until the prescaler is
drawn, that coupling is the wire estimate `c_couple_vco_div` in `spice/pll.spice`.

```
 ref_in -> refbuf ---------------------> pfd + lock_window -> charge_pump -> loop_filter -> vtune
                                          ^   (reset = en_cp,  cp_amp, offset     preset      |
                                          |    in_window bit)                                 v
 logic <-- div_clk <------------------- retimer <-- div_counters <-- prescaler <-- vco_buffer <-- vco
   | ratio[4:0], div_hold (kit buffers) ------------^                    |          (core, varactor,
   | band, pump code, enables, preset ------------------------------------------------> bank, coil)
   | count[11:0] <-- freq_counter <--------------------------------------+          out_buffer -> clk_out
   +-- APB registers (pclk), lock, lock_lost
 bias (beta multiplier, flat pump reference) -> oscillator tail, cp_amp, pump, lock window ramp
```

The analog blocks are transistor schematics. The logic (`rtl/`) is synthesisable SystemVerilog: the start-up
sequencer, the band search, lock and loss-of-lock detection, the APB registers and the divider-domain part with the
modulator, which the transistor loop co-simulates. The sequencer holds the divider's counters loaded (div_hold) until
the reference edge that enables the pump, so the detector starts from a divider edge one period after the release
instead of whatever phase the band search left (doc/divider.md, Hold). The real-number model (`model/`) contains that logic unchanged
and is fitted to block simulations at each corner. Everything not built or not met yet is listed in
`signoff/pending`, which CI prints.

## Results

The figures below come from the CI run (`.ci/run` in a fresh clone with an empty HOME, which ends in
`signoff run signoff/nicfracn.toml`) of the commit "Pending: agreement and frac_spur leave the list", which ended
SIGNOFF OPEN with exit 0: every failing item is on the pending list. Its spec group gave the same figures, to the last digit, as the spec group of the run before it (commit "Loop bench: the model runs at
the transistors' lock point"), which was stopped after that group. The analog figures come from the schematic
netlists of the leaf cells, since no layout exists yet, and the rows of bench model from the real-number model
fitted to those schematics at each corner. The bench column names the bench, and each value column its corner.

| Row | Limit | tt | ss_hot | ff_cold | Bench | Status |
|---|---|---|---|---|---|---|
| Least band overlap (band_overlap) | at least 20 % | 43.95 % | 28.78 % | 51.4 % | vco | met |
| Lowest frequency in the window (band_low) | at most 2.34 GHz | 2.226 GHz | 2.120 GHz | 2.312 GHz | vco | met |
| Highest frequency in the window (band_high) | at least 2.46 GHz | 2.688 GHz | 2.605 GHz | 2.751 GHz | vco | met |
| Coil Q at 2.4 GHz (coil_q) | 10.5 to 11.5 at tt | 11.01 | | | vco | met |
| Wrong divider periods at ratios 16 and 31, top band (divider_top) | 0 | 0 | 0 | 0 | vco | met |
| freq_counter count against the exact count, also 5 us after the window (counter_errors, own row) | 0 | 0 | 0 | 0 | vco | met |
| Bias start, slower of ramp and enable (bias_start) | at most 2 us | 0.81 us | 0.80 us | 0.81 us | bias | met |
| Reference spur (ref_spur) | at most -45 dBc | -66.1 dBc | -68.7 dBc | -63.9 dBc | pump | met |
| Static phase error, worst of 10 mismatch samples (static_phase_error) | at most 50 ps | 35.4 ps | 36.5 ps | 39.3 ps | pump | met |
| Wrong counts in the transistor loop (lock_tt, lock) | 0 | 0 | 0 | 0 | loop | met |
| Phase step left after ten cycles (correction_tt, correction) | 0 to 95 % | 82.08 % | 84.01 % | 89.75 % | loop | met |
| Model against transistors on the same step (agreement) | at most 20 % | 5.21 % | 1.31 % | 14.72 % | loop | met |
| Power of the analog blocks in the loop (power) | at most 90 mW at tt | 9.88 mW | | | loop | met |
| Frequency error of the settling run (settle) | at most 1 ppm | 0.268 ppm | 0.794 ppm | 0.586 ppm | settle | met |
| Lock from reset at 24.46, search included (lock_time) | at most 40 us | 28.35 us | 30.91 us | 28.15 us | model | met |
| Phase margin, least of 2.34, 2.40 and 2.46 GHz (phase_margin) | at least 55 deg | 69.19 deg | 69.57 deg | 60.24 deg | model | met |
| Closed-loop bandwidth (loop_bandwidth) | 0.8 to 1.25 MHz at tt | 0.903 MHz | | | model | met |
| Largest fractional spur (frac_spur) | at most -40 dBc | -57.9 dBc | -60.1 dBc | -58.8 dBc | model | met on the wire estimate of the coupling, not yet the extracted one |
| Failed cases of the logic bench around the model (logic_bench) | 0 | 0 of 20 | | | logic | met |
| Unknown outputs after reset in Icarus (logic_reset) | 0 | 0 | | | logic | met |

The loop bench runs the model at the transistors' lock point: the fitted tank reads 260 to 590 ppm low there, and
at ff_cold the oscillator's gain changes by a third within 50 mV, so the bench moves the tank's fixed capacitance
until the model locks where the transistors do (doc/loop.md, Model on the same step). It also prints the agreement
with the model at the fitted lock point, which was 36.30 % at ff_cold in a single-bench run. The loop, model and
settle benches lock in band 14 at tt, band 8 at ss_hot and band 19 at ff_cold. At ff_cold the oscillator's gain at
the search's lock points ranges from 9.3 MHz/V at 2.34 GHz to 40.6 MHz/V at 2.46 GHz, so the phase margin there
(60.24 deg, least at 2.34 GHz) has the least room. jitter and the flow's rows are not built yet.

CI took 54 minutes on eight cores, within its 60-minute bound: signoff's spec group 40.5 minutes and its faults
group 12.5, which caught all three planted faults (bias_startup_gate, logic_search_ratio and loop_filter_c2_units).
The run before took 35 minutes for its spec group. Inside the spec group the loop bench took 25 to 28 minutes a corner
(21 to 23 in the run before; 21 ngspice runs, 876 devices in the deck) and bench settle 31 to 33 (26 to 28), against
budgets of 15 and 20 (loop_runtime and settle_runtime in the pending list). Bench model took 10 to 15 minutes, and
the pump's samples, the vco, logic and bias benches ran beside them. Alone at ff_cold the loop bench takes about 12
minutes and bench model about 6.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the build machines. It judges what the project builds
against the locked limits in `signoff/nicfracn.limits.toml`, which is a copy of the specification's figures and is
never edited. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, a
clean run ends SIGNOFF OPEN.

## Commands

| Command | What it does |
|---|---|
| `make test` | Everything CI runs: netlists, modulator libraries, unit tests, then `signoff run signoff/nicfracn.toml`, and prints the pending list |
| `make sim` | The transistor loop at typical: fits the oscillator, aligns the reference, runs three cycles in lock, a 300 ps reference step and ten more cycles |
| `make loop-behavioural` | The same bench on behavioural blocks, for loop development |
| `make model` | Builds the real-number model with its testbench (Verilator) |
| `make crossings` | The vco, bias, pump and model benches at the four corner crossings, outside CI (doc/crossings.md) |
| `signoff sim signoff/nicfracn.toml BENCH --corner tt` | One bench (vco, bias, pump, loop, model, settle or logic) at one corner |

Both `make test` and `make sim` build what they need from source. `.ci/run` installs the packages that they use on a
fresh machine and calls `make test`. The EDA tools (ngspice 45 with vlnggen, xschem, Verilator, Icarus Verilog) and
the kit under `$PDK_ROOT` come with the build machine.

## Layout of the project

| Folder | Content |
|---|---|
| `cells/` | Leaf cells as xschem schematics, with the reason for each size beside the device |
| `spice/` | Hand-written levels above the cells (`vco`, `divider`, `pll`), the coil's pi model and the modulator's co-simulation wrapper |
| `rtl/` | The logic: sequencer, band search, lock detector, registers, divider domain with the MASH 1-1-1 modulator, and the d_cosim wrapper |
| `model/` | The real-number model, one module a block, and its testbench |
| `benches/` | Command benches (`vco`, `bias`, `pump`, `loop`, `model`, `settle`, `logic`), the shared oscillator and block fits, their measurements, and the behavioural loop blocks |
| `scripts/` | Modulator library build, the seed search, the generator of `cells/freq_counter.sch`, the crossings run, the varactor's step deck and its gate-to-well voltage check |
| `tests/` | Unit tests of the measurements and the modulator, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | Configuration, locked limits and the pending list |
| `doc/` | Block notes, design failures and the design review table |

## Documents

| Document | Content |
|---|---|
| `doc/vco.md` | Oscillator, coil and bank |
| `doc/divider.md` | Prescaler, counters and retimer |
| `doc/pump.md` | Phase detector, charge pump, amplifier and loop filter |
| `doc/bias.md` | Bias reference and output buffer |
| `doc/modulator.md` | Modulator and its co-simulation |
| `doc/window.md` | Lock window cell |
| `doc/logic.md` | Logic: ports, registers, sequence and crossings |
| `doc/model.md` | Real-number model, its parameters file and bench model |
| `doc/loop.md` | Transistor loop bench: fits, preset start, step response and figures |
| `doc/settle.md` | Settling run with a behavioural oscillator and divider |
| `doc/crossings.md` | Benches at the corner crossings |
| `doc/design_failures.rst` | Each design failure met, with its cause and fix |
| `doc/design_review.rst` | Review findings, their fixes and the test or run that covers each |
