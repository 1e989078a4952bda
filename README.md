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
   | ratio[4:0] (kit buffers) ----------------------^                    |          (core, varactor,
   | band, pump code, enables, preset ------------------------------------------------> bank, coil)
   | count[11:0] <-- freq_counter <--------------------------------------+          out_buffer -> clk_out
   +-- APB registers (pclk), lock, lock_lost
 bias (beta multiplier, flat pump reference) -> oscillator tail, cp_amp, pump, lock window ramp
```

The analog blocks are transistor schematics. The logic (`rtl/`) is synthesisable SystemVerilog: the start-up
sequencer, the band search, lock and loss-of-lock detection, the APB registers and the divider-domain part with the
modulator, which the transistor loop co-simulates. The real-number model (`model/`) contains that logic unchanged
and is fitted to block simulations at each corner. Everything not built or not met yet is listed in
`signoff/pending`, which CI prints.

## Results

The figures below come from the CI run (`.ci/run` in a fresh clone with an empty HOME, which ends in
`signoff run signoff/nicfracn.toml`) of the commit "Oscillator decks carry a shunt for the operating point", on the
schematic netlists of the leaf cells, since no layout exists yet. The bench column names the bench, and each value
column its corner. The model figures in the second table come from one run of bench model alone, noted there.

| Row | Limit | tt | ss_hot | ff_cold | Bench | Status |
|---|---|---|---|---|---|---|
| Least band overlap (band_overlap) | at least 20 % | 43.8 % | 27.3 % | 52.1 % | vco | met |
| Lowest frequency in the window (band_low) | at most 2.34 GHz | 2.223 GHz | 2.118 GHz | 2.310 GHz | vco | met |
| Highest frequency in the window (band_high) | at least 2.46 GHz | 2.688 GHz | 2.605 GHz | 2.752 GHz | vco | met |
| Coil Q at 2.4 GHz (coil_q) | 10.5 to 11.5 at tt | 11.01 | | | vco | met |
| Wrong divider periods at ratios 16 and 31, top band (divider_top) | 0 | 0 | 0 | 0 | vco | met |
| freq_counter count against the exact count (counter_errors, own row) | 0 | 0 | 0 | 0 | vco | met |
| Bias start, slower of ramp and enable (bias_start) | at most 2 us | 0.81 us | 0.80 us | 0.81 us | bias | met |
| Reference spur (ref_spur) | at most -45 dBc | -65.9 dBc | -68.9 dBc | -63.5 dBc | pump | met |
| Static phase error, worst of 10 mismatch samples (static_phase_error) | at most 50 ps | 35.5 ps | 36.8 ps | 39.4 ps | pump | met |
| Wrong counts in the transistor loop (lock_tt, lock) | 0 | 0 | 0 | no value | loop | lock_tt met, lock pending |
| Phase step left after ten cycles (correction_tt, correction) | 0 to 95 % | 85.4 % | 83.0 % | no value | loop | correction_tt met, correction pending |
| Power of the analog blocks in the loop (power) | at most 90 mW at tt | 9.20 mW | | | loop | met |
| Failed cases of the logic bench around the model (logic_bench) | 0 | 0 of 20 | | | logic | met |
| Unknown outputs after reset in Icarus (logic_reset) | 0 | 0 | | | logic | met |

At ff_cold the oscillator fit of the loop, model and settle benches stops, because the centred varactor leaves the
operating point singular there (`signoff/pending`, row vco_operating_point). In the CI run bench model stopped in
its filter fit on the varactor's new enable port, which was mended afterwards, and bench settle ran past its
40-minute limit at tt and ss_hot. jitter and the flow's rows are not built yet.

Bench model alone at tt (`signoff sim signoff/nicfracn.toml model --corner tt`, commit "Model fits: the filter fit
enables the varactor's bias", model):

| Row | Limit | tt | Status |
|---|---|---|---|
| Lock from reset at 24.46, search included (lock_time) | at most 40 us | 34.0 us (search ends at 19.8 us) | pending until every corner runs |
| Phase margin, least of 2.34, 2.40 and 2.46 GHz (phase_margin) | at least 55 deg | 69.5 deg | pending until every corner runs |
| Closed-loop bandwidth (loop_bandwidth) | 0.8 to 1.25 MHz | 0.879 MHz | pending until seen in a whole run |
| Largest fractional spur with the wire estimate (frac_spur) | at most -40 dBc | -57.9 dBc | pending, no extracted coupling |

The model locks at 0.887 V in band 14, 13 mV from the window centre, with 40.9 MHz/V. It leaves 79.9 % of the
300 ps step after ten cycles, the linear loop with the same fits 79.8 %, and the transistor loop 85.4 %.

CI took about 50 minutes on eight cores, of which signoff's spec group took 40, set by bench settle's time-out, and
the faults one. Inside that run the loop bench
took 23 minutes at tt and ss_hot (12 ngspice runs, 43 minutes of ngspice, 738 devices in the deck, 695 of them in
`pll`), the vco bench 6 to 10 minutes a corner, the pump's main runs 4 to 7 minutes and its samples 1 to 3 minutes,
the logic bench one minute and the bias bench seconds. Bench model alone took 11 minutes at tt.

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
