# nicfracn

nicfracn is a fractional-N PLL clock generator for a system-on-chip in SKY130. It takes a 100 MHz reference and gives
2.34 to 2.46 GHz from one 1.8 V supply (1.71 to 1.89 V, -40 to 125 C). An LC oscillator with a 5-bit capacitor bank
is divided by a 16-to-31 pulse-swallow chain whose TSPC 4/5 prescaler is the drawn block. A MASH 1-1-1
modulator sets the ratio each reference cycle, and a transistor flop retimes the divider output to the oscillator
before the phase detector. The design's own feature is a prediction of the spurs that the oscillator makes by
coupling onto the divider output, from the capacitance extracted from the drawn prescaler.

![Prescaler layout](doc/prescaler_layout.png)

The prescaler is drawn by the Magic script `layout/prescaler.tcl` with the kit's device generators (doc/layout.md).
Every bench of the PLL simulates its capacitance-only extraction, and every other block as its schematic with wire
estimates. Bench model reads the coupling from ck to ps_out out of that extraction (doc/model.md, Coupling).

```
 ref_in -> refbuf ---------------------> pfd + lock_window -> charge_pump -> loop_filter -> vtune
                                          ^   (reset = en_cp,  cp_amp, offset     preset      |
                                          |    in_window bit)                                 v
 logic <-- div_clk <------------------- retimer <-- div_counters <-- prescaler <-- vco_buffer <-- vco
   | ratio[4:0], div_hold (kit buffers) ------------^                    |          (core, varactor,
   | band, pump code, enables, preset ------------------------------------------------> bank, coil)
   | count[11:0] <-- freq_counter <--------------------------------------+          out_buffer -> clk_out
   | tune_low, tune_high <-- vtune_monitor <-- vtune (window edges at 0.25 and 0.75 of the supply)
   +-- APB registers (pclk), lock, lock_lost
 bias (beta multiplier, flat pump reference) -> oscillator tail, cp_amp, pump, lock window ramp, monitor
```

The analog blocks are transistor schematics. The logic (`rtl/`) is synthesisable SystemVerilog: the start-up
sequencer, the band search, lock and loss-of-lock detection, the APB registers and the divider-domain part with the
modulator, which the transistor loop co-simulates. The sequencer holds the divider's counters loaded (div_hold) until
the reference edge that enables the pump, so the detector starts from a divider edge one period after the release
instead of whatever phase the band search left (doc/divider.md, Hold). A tuning monitor compares vtune with the
edges of the tuning window, and lock is counted only while vtune lies inside it, so lock never asserts with vtune
at a rail, and drift that takes vtune out of the window after lock starts a new search (doc/monitor.md,
doc/logic.md). The real-number model (`model/`) contains that logic unchanged
and is fitted to block simulations at each corner. Everything not built or not met yet is listed in
`signoff/pending`, which CI prints.

## Results

The figures below come from one CI run (`.ci/run` in a fresh clone with an empty HOME, which ends in `signoff run`
on both configurations) of the commit "README: the drawn prescaler, its configuration, layout and noise commands and
documents" (7fa4435), except the two freq_counter rows, which come from the CI run of a4b2893, made after the
counter's keepers changed. The netlist column gives each bench's netlist: the prescaler is its capacitance-only extraction from the drawn
layout in every bench that simulates it, and every other block is its schematic with wire estimates. The rows of bench model and
bench logic come from the real-number model fitted to those netlists, and jitter is an estimate from `.noise` and
the oscillator's impulse sensitivity. Rows marked "own" are the project's own rows in `signoff/nicfracn.toml`. The
bench column names the bench, and each value column its corner.

| Row | Limit | tt | ss_hot | ff_cold | Bench | Netlist | Status |
|---|---|---|---|---|---|---|---|
| Least band overlap (band_overlap) | at least 20 % | 63.56 % | 53.97 % | 70.51 % | vco | schematic, extracted prescaler | met |
| Lowest frequency in the window (band_low) | at most 2.34 GHz | 2.197 GHz | 2.095 GHz | 2.276 GHz | vco | schematic, extracted prescaler | met |
| Highest frequency in the window (band_high) | at least 2.46 GHz | 2.625 GHz | 2.549 GHz | 2.683 GHz | vco | schematic, extracted prescaler | met |
| Coil Q at 2.4 GHz (coil_q) | 10.5 to 11.5 at tt | 11.01 | | | vco | schematic, extracted prescaler | met |
| Wrong divider periods at ratios 16 and 31, top band (divider_top) | 0 | 0 | 0 | 0 | vco | schematic, extracted prescaler | met |
| freq_counter count against the exact count (counter_errors, own) | 0 | 0 | 0 | 0 | vco | schematic, extracted prescaler | met |
| freq_counter count from a clear over a search window, at the top band's rate and at 100 MHz (counter_search, own) | 0 | 0 (1681 of 1681, 256 of 256) | 0 (1632 of 1632, 256 of 256) | 0 (1718 of 1718, 256 of 256) | vco | schematic, extracted prescaler | met |
| Loaded gain, largest over least from 0.3 to 0.7 of the supply (kvco_ratio, own) | at most 2 | 1.110 | 1.206 | 1.214 | vco | schematic, extracted prescaler | met |
| Largest \|Vgs\|, \|Vgd\|, \|Vds\| of a 1.8 V device of core, bank and varactor (vco_mos_*, own) | at most 1.95 V | 1.827 V | 1.726 V | 1.917 V | vco | schematic, extracted prescaler | met |
| Largest voltage across a varactor (vco_varactor_voltage, own) | at most 2.0 V | 1.402 V | 1.335 V | 1.448 V | vco | schematic, extracted prescaler | met |
| Search window's count after a band change less the settled count (band_change, own) | at most 1 | 0.018 | 0.005 | 0.022 | vco | schematic, extracted prescaler | met |
| Bank plate settling after a band change (bank_settle, own) | at most 12 ns | 3.88 ns | 6.28 ns | 2.71 ns | vco | schematic, extracted prescaler | met |
| Bias start, slower of ramp and enable (bias_start) | at most 2 us | 0.81 us | 0.80 us | 0.81 us | bias | schematic | met |
| Reference spur (ref_spur) | at most -45 dBc | -65.9 dBc | -69.3 dBc | -61.5 dBc | pump | schematic | met |
| Static phase error, worst of five levels and 10 mismatch samples (static_phase_error) | at most 50 ps | 34.3 ps | 40.8 ps | 34.4 ps | pump | schematic | met |
| Tuning monitor's low threshold from a quarter of the supply, worst of 10 mismatch samples (monitor_low_edge, own) | at most 2 % of the supply | 1.24 % | 1.27 % | 1.25 % | monitor | schematic | met |
| Tuning monitor's high threshold from three quarters of the supply, as above (monitor_high_edge, own) | at most 2 % | 1.06 % | 1.11 % | 1.03 % | monitor | schematic | met |
| Least hysteresis of the two comparators (monitor_hysteresis, own) | at least 5 mV | 16.3 mV | 15.9 mV | 17.0 mV | monitor | schematic | met |
| Extra output edges on slow ramps across the edges (monitor_edges, own) | 0 | 0 | 0 | 0 | monitor | schematic | met |
| Slowest monitor bit for a 50 mV step (monitor_delay, own) | at most 300 ns | 116 ns | 128 ns | 96 ns | monitor | schematic | met |
| Monitor output level error (monitor_levels, own) | at most 0.1 V | 0 V | 0 V | 0 V | monitor | schematic | met |
| Monitor power (monitor_power, own) | at most 50 uW | 18.4 uW | 16.0 uW | 22.9 uW | monitor | schematic | met |
| Wrong counts in the transistor loop (lock_tt, lock) | 0 | 0 | 0 | 0 | loop | schematic, extracted prescaler | met |
| Phase step left after ten cycles (correction_tt, correction) | 0 to 95 % | 81.62 % | 83.98 % | 77.14 % | loop | schematic, extracted prescaler | met |
| Model as fitted against transistors on the same step (agreement) | at most 20 % | 2.85 % | 2.99 % | 2.66 % | loop | schematic, extracted prescaler | met |
| Power of the analog blocks in the loop (power) | at most 90 mW at tt | 10.21 mW | | | loop | schematic, extracted prescaler | met |
| Frequency error of the settling run (settle) | at most 1 ppm | 0.508 ppm | 0.821 ppm | 0.474 ppm | settle | schematic, extracted prescaler in the fit | met |
| Dummy node less cp over the held periods, mean (dummy_offset, own) | within 5 mV | -0.43 mV | 0.08 mV | -1.68 mV | settle | schematic, extracted prescaler in the fit | met |
| Lock from reset, worst of N = 24.46 and 23.40 to 24.60 (lock_time) | at most 40 us | 31.73 us (24.25) | 35.08 us (23.90) | 28.89 us (24.05) | model | model of schematic, extracted prescaler | met |
| Frequency error in lock, averaged over a modulator period, largest after lock first asserts, same ratios (lock_frequency, own) | at most 100 ppm | 20.4 ppm (24.25) | 27.0 ppm (24.05) | 4.7 ppm (24.05) | model | model of schematic, extracted prescaler | met |
| Phase margin, least over the same ratios (phase_margin) | at least 55 deg | 65.35 deg (24.55) | 62.85 deg (24.50) | 65.64 deg (24.55) | model | model of schematic, extracted prescaler | met |
| Closed-loop bandwidth (loop_bandwidth) | 0.8 to 1.25 MHz at tt | 1.011 MHz | | | model | model of schematic, extracted prescaler | met |
| Largest fractional spur with the extracted coupling (frac_spur) | at most -40 dBc | -58.83 dBc | -59.83 dBc | -56.82 dBc | model | model, coupling from the extracted prescaler | met |
| Random jitter, 10 kHz to 50 MHz, estimate (jitter) | at most 1.5 ps at tt | 15.76 ps | | | noise | estimate, schematic, extracted prescaler | pending |
| Random jitter, stretch (jitter_stretch) | at most 1.2 ps at tt | 15.76 ps | | | noise | as above | missed, stretch |
| Failed cases of the logic bench around the model (logic_bench) | 0 | 0 of 32 | | | logic | model at tt | met |
| Unknown outputs after reset in Icarus (logic_reset) | 0 | 0 | | | logic | RTL | met |
| Prescaler speed, both moduli from every start state (prescaler_speed, configuration prescaler) | at least 2.583 GHz | 3.925 GHz | 3.050 GHz | 4.875 GHz | prescaler | extracted layout | met |

The ratio in brackets is the one at which the worst lock time, the largest frequency error in lock or the least
margin falls. Bench model runs the model from reset at 26 ratios (M = 20 for the steps of 0.05, 23/50 for 24.46).

Lock is counted only while the tuning monitor sees vtune inside the tuning window, 0.25 to 0.75 of the supply, and
in_window, tune_low and tune_high each pass a two-flop synchroniser into the reference domain. The sequencer leaves
LOCKED whenever the detector is not locked, which sets lock_lost and searches again with auto_relock. ACQUIRE has a
time-out of 4096 reference cycles with its own STATUS flag (lock_timeout). Bench logic has 32 cases, among them a
loss of lock with the reference running, a drop by divider slips alone, the time-out, in_window at random phases,
a false lock held 400 ppm slow with vtune below the window (the window alone holds for 926 cycles against the lock
count of 640, and lock never asserts) and drift after lock (doc/logic.md). Its parameters come from bench model's
fit at tt by `scripts/logic_params.py`.

The tank and the pump were rebuilt after the fourth design review. Off bank plates are tied to their tank node,
so no 1.8 V device of the tank sees more than 1.95 V, and the bank settles within a few nanoseconds of a band
change. The varactor has three sections at 0.40, 0.72 and 0.90 of the supply, so the loaded gain stays within a
ratio of 1.23 across the window at every corner. The pump has no enable device in its source stacks, a copy of the
offset current feeds the dummy node, and cp_amp has a second stage. Every bench of the loop locks in band 11 at
tt, band 5 at ss_hot and band 16 at ff_cold.

Agreement is judged on the model exactly as its block fits give it. The fits read the oscillator after its varactor
bias has settled and remove the trapezoidal rule's frequency error at the run's steps (about 490 ppm at 5 ps), and
the filter's fit carries the tuning monitor's gates on vtune. The model moved until it locks where the transistors
do is printed beside it as a diagnostic (2.22, 3.32 and 2.80 %).

The drawn prescaler (293.9 um2) has no DRC error in the kit's KLayout deck or in Magic's full rules and matches its
schematic in LVS. Its extraction holds no capacitor straight from ck to ps_out, because the two nets never run side
by side. Bench model therefore reduces the cell's whole capacitor network to those two nets with the cell's own nets
floating, which bounds the passive coupling from above (0.066 fF, against 40 fF on the divider output node), and
prints each direction of the coupling on its own at 1, 10 and 100 times that Cc, with the fixed-instant form beside
it as a bound. The largest fractional line is the modulator's own at 4 MHz. The reverse path, an upper bound
through an ideal tank, reads -93.3 dBc at tt at 1 times Cc and -53.0 dBc at 100 times (doc/model.md).

The jitter estimate misses its row by a factor of ten. Almost all of it is the bias cell's current noise on its
ib_vco branch, mostly flicker, which the oscillator's tail mirror multiplies by 140 and the tail gate's filter
passes up to 8 MHz (doc/noise.md). The flow's rows are not built yet.

## Run time

The CI run of 7fa4435 took 65 minutes on eight cores, over the 45 minutes aimed at (ci_runtime in the pending list). In
`signoff run signoff/nicfracn.toml` the spec group took 42.4 minutes against 30, and the faults group 16.0, which
caught all four planted faults: bias_startup_gate (bias_start 8 us), logic_search_ratio (26 of 32 logic cases
failed), logic_loss_toggle (6 cases failed) and loop_filter_c2_units (phase margin 36.49, 31.30 and 39.52 deg at tt,
ss_hot and ff_cold). `signoff run signoff/prescaler.toml` took about 6 minutes and ended SIGNOFF PASS, with drc, lvs
and prescaler_speed passing at every corner and its fault (layout_y1_track, y1 drawn on the q1b track) caught by lvs. The wall minutes below are taken from the times of
each run's first and last files, and the loop and settle benches print their own ngspice CPU time.

| Bench | Runs | Wall minutes a run inside CI | ngspice CPU minutes a run | `minutes` |
|---|---|---|---|---|
| loop | 3 corners | 24.3 to 25.4 | 27.6 to 29.2 | 135 |
| settle | 3 corners | 21.8 to 23.9 | 15.9 to 16.8 | 60 |
| model | 3 corners | 13.7 to 16.2 | not printed | 90 |
| vco | 3 corners | 7.0 to 10.9 | not printed | 60 (45 in that run) |
| noise | tt | 7.8 | not printed | 50 |
| pump | 3 main runs and 30 samples | 5.4 to 5.7 a main run, 1.4 to 2.3 a sample | not printed | 40 |
| monitor | 3 main runs and 30 samples | under 1 | not printed | 30 |
| bias, logic | 3 corners, 1 run | under 1 | not printed | 30, 10 |
| prescaler | 3 corners | 2.8 to 5.5 | not printed | 30 |

The CI run of a4b2893, after bench vco gained its two search-window runs of the frequency counter, took 81 minutes.
In it nicfracn's spec group took 55.6 minutes, its faults group 18.2, again catching all four planted faults, and the
prescaler configuration about 7, again ending SIGNOFF PASS. Bench vco took 12.8 to 16.9 minutes a corner, about 5 of
them in the search-window runs, and started about 39 minutes in, after the runs that the row order queues first.
Bench loop took 31.4 to 35.1 minutes a corner with 35.5 to 40.3 ngspice CPU-minutes, and bench settle 25.5 to 27.9
with 18.8 to 20.2, with the same loop figures as in 7fa4435. Settle holds the frequency counter as an idle view, so
the counter does not account for its rise.

The loop bench took 64 to 69 minutes a corner in the CI run before 7fa4435 (5bb9d69), with 72 to 81 CPU minutes.
Its decks now run on KLU and its fit decks no longer carry the tuning monitor's synchroniser flops, which took its
CPU time alone from 30.4 to 24.9 minutes at tt. Inside the run of 7fa4435 it took about twice its 12.8 to 13.5 minutes
alone (doc/loop.md, run time with the tuning monitor). How much of the rest of the fall comes from a lighter load on
the cores was not measured. It is still over its 15 minutes (loop_runtime).

## Sign-off

The project needs `signoff`, the sign-off tool installed on the build machines. It judges what the project builds
against the locked limits in `signoff/nicfracn.limits.toml` and `signoff/prescaler.limits.toml`, which are copies of the specification's figures and are
never edited. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, a
clean run ends SIGNOFF OPEN.

## Commands

| Command | What it does |
|---|---|
| `make test` | Everything CI runs: netlists, modulator libraries, the prescaler layout, unit tests, then `signoff run` on `signoff/nicfracn.toml` and `signoff/prescaler.toml`, and prints the pending list |
| `make layout` | Draws the prescaler with Magic into `build/layout/` (GDS and .mag, never committed) |
| `make sim` | The transistor loop at typical: fits the oscillator, aligns the reference, runs three cycles in lock, a 300 ps reference step and ten more cycles |
| `make loop-behavioural` | The same bench on behavioural blocks, for loop development |
| `make model` | Builds the real-number model with its testbench (Verilator) |
| `make crossings` | The vco, bias, monitor, pump and model benches at the four corner crossings, outside CI (doc/crossings.md) |
| `signoff sim signoff/nicfracn.toml BENCH --corner tt` | One bench (vco, bias, pump, monitor, loop, model, noise, settle or logic) at one corner |
| `signoff sim signoff/prescaler.toml prescaler --corner ss_hot` | The prescaler's speed bench on its extracted layout |
| `signoff extract signoff/prescaler.toml prescaler` | Writes the prescaler's extracted netlist to `build/extracted/` |

Both `make test` and `make sim` build what they need from source. `.ci/run` installs the packages that they use on a
fresh machine and calls `make test`. The EDA tools (ngspice 45 with vlnggen, xschem, Verilator, Icarus Verilog) and
the kit under `$PDK_ROOT` come with the build machine, and so do Magic, netgen and KLayout for the layout.

## Layout of the project

| Folder | Content |
|---|---|
| `cells/` | Leaf cells as xschem schematics, with the reason for each size beside the device |
| `layout/` | The prescaler's Magic script |
| `spice/` | Hand-written levels above the cells (`vco`, `divider`, `pll`), the coil's pi model and the modulator's co-simulation wrapper |
| `rtl/` | The logic: sequencer, band search, lock detector, registers, divider domain with the MASH 1-1-1 modulator, and the d_cosim wrapper |
| `model/` | The real-number model, one module a block, and its testbench |
| `benches/` | Command benches (`vco`, `bias`, `pump`, `monitor`, `loop`, `model`, `noise`, `settle`, `logic`, `prescaler`), the shared oscillator and block fits, their measurements, and the behavioural loop blocks |
| `scripts/` | Modulator library build, the seed search, the generator of `cells/freq_counter.sch`, the crossings run, the varactor's step deck and its gate-to-well voltage check, the bank's admittance deck, the writer of bench logic's parameters from bench model's fit at tt, and the generators of the layout and phase-noise pictures |
| `tests/` | Unit tests of the measurements and the modulator, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | The two configurations (`nicfracn` of kind models for the PLL, `prescaler` of kind analog for the drawn block), their locked limits and the pending list |
| `doc/` | Block notes, design failures and the design review table |

## Documents

| Document | Content |
|---|---|
| `doc/vco.md` | Oscillator, coil and bank |
| `doc/divider.md` | Prescaler, counters and retimer |
| `doc/layout.md` | Prescaler layout, its extraction and its checks |
| `doc/prescaler.md` | Prescaler speed bench on the extracted layout |
| `doc/pump.md` | Phase detector, charge pump, amplifier and loop filter |
| `doc/bias.md` | Bias reference and output buffer |
| `doc/modulator.md` | Modulator and its co-simulation |
| `doc/window.md` | Lock window cell |
| `doc/monitor.md` | Tuning monitor cell and bench monitor |
| `doc/logic.md` | Logic: ports, registers, sequence and crossings |
| `doc/model.md` | Real-number model, its parameters file and bench model |
| `doc/loop.md` | Transistor loop bench: fits, preset start, step response and figures |
| `doc/settle.md` | Settling run with a behavioural oscillator and divider |
| `doc/noise.md` | Random jitter estimate and phase noise by source |
| `doc/crossings.md` | Benches at the corner crossings |
| `doc/design_failures.rst` | Each design failure met, with its cause and fix |
| `doc/design_review.rst` | Review findings, their fixes and the test or run that covers each |
