# nicfracn

nicfracn is a fractional-N PLL clock generator for a system-on-chip in SKY130. It takes a 100 MHz reference and gives
2.34 to 2.46 GHz from one 1.8 V supply (1.71 to 1.89 V, -40 to 125 C). An LC oscillator with a 5-bit capacitor bank
is divided by a 16-to-31 pulse-swallow chain whose TSPC 4/5 prescaler will be the drawn block. A MASH 1-1-1
modulator sets the ratio each reference cycle, and a transistor flop retimes the divider output to the oscillator
before the phase detector. The design's own feature is a prediction of the spurs that the oscillator makes by
coupling onto the divider output, from the capacitance extracted from the drawn prescaler. Until the prescaler is
drawn, that coupling is the wire estimate `c_couple_vco_div` in `spice/pll.spice`.

```
 ref_in -> refbuf ---------------------> pfd -----------> charge_pump -> loop_filter -> vtune
                                          ^                cp_amp, offset    preset        |
                                          |                                                v
 modulator <-- div_clk <-------------- retimer <-- div_counters <-- prescaler <-- vco_buffer <-- vco
   | ratio[4:0] (kit buffers) ---------------------^                              (core, varactor,
                                                                                    bank, coil)
 bias (beta multiplier) -> oscillator tail, pump, cp_amp            out_buffer -> clk_out
```

The first loop is closed on transistors at the typical corner. The logic beyond the modulator, the model, the
prescaler layout and the spur prediction follow. Everything not built or not met yet is listed in
`signoff/pending`, which CI prints.

## Results

Every figure below comes from one `signoff run signoff/nicfracn.toml` (the run that `make test` makes) on the
schematic netlists of the leaf cells, since no layout exists yet. The bench column names the bench, and each value
column its corner. No figure here comes from the model, which is not built yet.

| Row | Limit | tt | ss_hot | ff_cold | Bench | Status |
|---|---|---|---|---|---|---|
| Least band overlap (band_overlap) | at least 20 % | 67.4 % | 48.4 % | 76.3 % | vco | met |
| Lowest frequency in the window (band_low) | at most 2.34 GHz | 2.147 GHz | 2.041 GHz | 2.221 GHz | vco | met |
| Highest frequency in the window (band_high) | at least 2.46 GHz | 2.645 GHz | 2.535 GHz | 2.751 GHz | vco | met |
| Coil Q at 2.4 GHz (coil_q) | 10.5 to 11.5 at tt | 11.01 | 8.25 | 14.29 | vco | met |
| Wrong divider periods at ratios 16 and 31, top band (divider_top) | 0 | 0 | 0 | 0 | vco | met |
| Bias start, slower of ramp and enable (bias_start) | at most 2 us | 0.81 us | 0.80 us | 0.81 us | bias | met |
| Reference spur (ref_spur) | at most -45 dBc | -64.6 dBc | -71.3 dBc | -59.6 dBc | pump | met |
| Static phase error, 10 mismatch samples (static_phase_error) | at most 50 ps | 29.1 ps | 59.4 ps, and one sample with no value | 18.2 ps | pump | missed at ss_hot, pending |
| Wrong counts in the transistor loop (lock_tt, lock) | 0 | 0 | no value | 0 | loop | lock_tt met, lock pending |
| Phase step left after ten cycles (correction_tt, correction) | 0 to 95 % | 68.2 % | no value | 58.2 % | loop | correction_tt met, correction pending |
| Power of the analog blocks in the loop (power) | at most 90 mW at tt | 9.07 mW | | | loop | met |

Not built yet, so pending: lock_time, phase_margin, loop_bandwidth, frac_spur (bench model), jitter (bench noise),
agreement, settle, and the logic's bench, reset test and flow. The static phase error column gives the worst
sample at each corner. At ss_hot one sample's search found no zero of the pump charge inside its range, and the
loop gave no value because the bench's oscillator fit left the tuning window (see `signoff/pending`). Other
figures that the benches print, such as the oscillator gain (45.0, 31.2 and 64.3 MHz/V at mid-window in band 16),
the reset overlap (0.56, 0.78 and 0.42 ns) and the up and down mismatch, are in each bench's log under
`build/signoff/nicfracn/spec/`.

The transistor loop deck holds 465 devices (422 in the analog top level `pll`, the rest in the
modulator's bridges and kit buffers and the output load). At tt the bench took 17 minutes on one thread in
`make sim`, its oscillator fits included, and 21 minutes inside the whole signoff run, where seven other runs shared
the machine.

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
| `signoff sim signoff/nicfracn.toml BENCH --corner tt` | One bench (vco, bias, pump or loop) at one corner |

Both `make test` and `make sim` build what they need from source. `.ci/run` installs the packages that they use on a
fresh machine and calls `make test`. The EDA tools (ngspice 45 with vlnggen, xschem, Verilator, Icarus Verilog) and
the kit under `$PDK_ROOT` come with the build machine.

## Layout of the project

| Folder | Content |
|---|---|
| `cells/` | Leaf cells as xschem schematics, with the reason for each size beside the device |
| `spice/` | Hand-written levels above the cells (`vco`, `divider`, `pll`), the coil's pi model and the modulator's co-simulation wrapper |
| `rtl/` | The MASH 1-1-1 modulator and its d_cosim wrapper |
| `benches/` | Command benches (`vco`, `bias`, `pump`, `loop`), their measurements, and the behavioural loop blocks |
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
| `doc/loop.md` | Transistor loop bench: fits, preset start, step response and figures |
| `doc/design_failures.rst` | Each failure met while the first loop was brought up, with its cause and fix |
| `doc/design_review.rst` | Review findings, their fixes and the test or run that covers each |
