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

Every figure below comes from one `signoff run signoff/nicfracn.toml` on the schematic netlists of the leaf cells
(no layout exists yet). The run column names the bench and corner. No figure here comes from the model, which is
not built yet.

RESULTS_TABLE

The transistor loop deck holds LOOP_DEVICES devices (LOOP_ANALOG in the analog top level `pll`, the rest in the
modulator's bridges and kit buffers and the output load) and took LOOP_MINUTES minutes at tt on one thread, its
oscillator fits included.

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
| `doc/design_failures.rst` | Each failure met while the first loop was brought up, with its cause and fix |
| `doc/design_review.rst` | Review findings, their fixes and the test or run that covers each |
