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
`signoff run signoff/nicfracn.toml`) of the commit "Pending: varactor bias settles, agreement figures", which ended SIGNOFF FAIL (see below). The analog
figures come from the schematic netlists of the leaf cells, since no layout exists yet, and the rows of bench model
from the real-number model fitted to those schematics at each corner. The bench column names the bench, and each
value column its corner.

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
| Wrong counts in the transistor loop (lock_tt, lock) | 0 | 0 | 0 | no value | loop | lock_tt met, lock pending |
| Phase step left after ten cycles (correction_tt, correction) | 0 to 95 % | 82.08 % | 84.01 % | no value | loop | correction_tt met, correction pending |
| Model against transistors on the same step (agreement) | at most 20 % | 10.85 % | 3.12 % | no value | loop | pending |
| Power of the analog blocks in the loop (power) | at most 90 mW at tt | 9.88 mW | | | loop | met |
| Frequency error of the settling run (settle) | at most 1 ppm | 0.200 ppm | 0.798 ppm | 0.628 ppm | settle | met |
| Lock from reset at 24.46, search included (lock_time) | at most 40 us | 36.59 us | 35.95 us | no value | model | pending |
| Phase margin, least of 2.34, 2.40 and 2.46 GHz (phase_margin) | at least 55 deg | 69.20 deg | 69.57 deg | no value | model | pending |
| Closed-loop bandwidth (loop_bandwidth) | 0.8 to 1.25 MHz at tt | 0.902 MHz | | | model | met |
| Largest fractional spur with the wire estimate (frac_spur) | at most -40 dBc | -57.9 dBc | -60.1 dBc | no value | model | pending, no extracted coupling |
| Failed cases of the logic bench around the model (logic_bench) | 0 | 0 of 20 | | | logic | met |
| Unknown outputs after reset in Icarus (logic_reset) | 0 | 0 | | | logic | met |

At ff_cold the loop bench's transistor runs finished, but bench model and the loop bench's model run of the same
step stopped on the model's assertion that holds vtune inside the rails: after the band search ended in band 19,
the detector paired each divider edge with the next reference edge and drove vtune to ground
(doc/design_failures.rst, Model). The loop, model and settle benches lock in band 14 at tt and band 8 at ss_hot,
within 30 mV of the window centre, at 38 to 40 MHz/V. The linear loop from the fitted figures leaves 80.25 % of the
step at tt and 83.55 % at ss_hot, 1.83 and 0.46 points from the transistors. jitter and the flow's rows are not
built yet.

CI took 67 minutes on eight cores, over its 60-minute bound, and ended SIGNOFF FAIL: the planted C2 slip could not be shown caught at ff_cold, where phase_margin gives no value without it either. That fault is now on the pending list, as signoff asks, but no whole CI run has been made since. signoff's spec group took 45 minutes and its faults group 20. Inside that run the loop bench took
24 to 28 minutes a corner (30 ngspice runs, 873 devices in the deck), bench settle 31 to 34, bench model about 21,
the vco bench 6 to 10, the pump's main runs 6 to 7 and its samples about one, the logic bench one minute and the bias
bench seconds. Alone at tt the loop bench takes about 13 minutes, bench model about 9 and bench settle about 11.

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
| `scripts/` | Modulator library build, the seed search, the generator of `cells/freq_counter.sch`, the crossings run and the varactor's step deck |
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
