# Modulator

The modulator is a MASH 1-1-1 made of three first-order accumulators that wrap at the modulus M rather than at a power of two. Once per div_clk cycle it sets the divider ratio

    ratio[n] = Nint + y[n]
    y[n] = c1[n] + (c2[n] - c2[n-1]) + (c3[n] - 2 c3[n-1] + c3[n-2])

where ci is the carry of stage i. The first stage adds the numerator K. The second and third stages add the residue that the stage before leaves in the same cycle, so the three 16-bit adders and compares form one combinational path. The output y lies in -3 to +4 and its mean over a whole period is exactly K/M. At K/M = 23/50 the sequence repeats every 100 cycles, because the second accumulator gains 25 in each 50 cycles. The full range -3 to +4 is reached at N = 23.41 with M = 65535 (K = 26869).

The RTL is rtl/mash111.sv. It runs on the retimed divider clock and updates on the rising edge of div_clk. In the chip it sits inside divider_domain (rtl/divider_domain.sv), which holds its settings, restarts it on a new ratio set and forces the ratio to 24 during the band search (doc/logic.md).

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | in | 1 | div_clk, rising edge |
| rst_n | in | 1 | Asynchronous reset, active low, released through a two-flop synchroniser |
| restart | in | 1 | Synchronous reload of the start state on the next edge |
| nint | in | 5 | Nint, 19 to 27 in fractional mode, 16 to 31 in integer mode |
| num | in | 16 | K, below M (0 in integer mode) |
| den | in | 16 | M, 2 to 65535 |
| seed | in | 16 | Start value of the third accumulator, below M |
| ratio | out | 5 | Nint + y, to the divider's r4..r0 |

| Parameter | Default | Description |
|---|---|---|
| WIDTH | 16 | Accumulator width |
| RESET_RATIO | 24 | Ratio held during reset |

The settings are used in every cycle. The register block must therefore change nint, num, den and seed together, and it can assert restart in the same cycle so that the new sequence starts from its seed. The modulator does not check them. A seed at or above M, or K at or above M, gives a wrong sequence, and Nint + y outside 16 to 31 wraps on the 5-bit output. The simulation flags such a ratio with `$error`, which synthesis leaves out.

## Registers

| Register | Bits | Reset | Description |
|---|---|---|---|
| rst_meta, rst_sync | 2 | 0 | Reset synchroniser |
| load | 1 | 1 | Start state is loaded on the first edge after release |
| acc1, acc2, acc3 | 3 x 16 | 0 | Accumulator residues. acc3 loads seed |
| c2_1, c3_1, c3_2 | 3 | 0 | Delayed carries for the differences |
| ratio | 5 | RESET_RATIO | Output register |

A generic Yosys synthesis gives 59 flip-flops.

## Reset and start

The seed is a port, so it is loaded synchronously, one cycle after the reset is released. Counting rising edges of div_clk after rst_n rises:

| Edge | ratio after the edge |
|---|---|
| 1, 2 | RESET_RATIO (synchroniser) |
| 3 | RESET_RATIO (state loaded: acc1 = acc2 = 0, acc3 = seed) |
| k >= 4 | Nint + y[k - 4] |

When restart is high at an edge, the state is reloaded at that edge and the next edge gives Nint + y[0] of the new sequence. Asserting rst_n sets the ratio to RESET_RATIO at once, without a clock.

## Start value

The third accumulator's start value sets which lines the modulator puts on the output. scripts/choose_seed.py runs
the sequence from every seed below M, takes the accumulated excess count over one whole period as the divider's
phase, passes it through the linear loop (the filter of doc/pump.md, Kvco = 40 MHz/V, Icp = 300 uA, N = 24.46,
crossover 0.686 MHz) and prints the largest line for each seed. You run it as
`python3 scripts/choose_seed.py --num K --den M`. At 23/50 it gives:

| Seed | Largest line | At |
|---|---|---|
| 0 | -48.97 dBc | 8 MHz |
| 15 (also 16, 33, 34) | -55.61 dBc | 21 MHz |
| worst (8, 9, 40, 41) | -47.81 dBc | 4 MHz |

Seed 15 is therefore the SEED register's reset value and the seed of the n24p46 library. The figures are from the
script's linear loop alone, without the pump's nonlinearity or coupling.

## Co-simulation in ngspice

### Wrapper and build

rtl/modulator_cosim.sv wraps divider_domain, and with it mash111, for the d_cosim model, so the loop runs the chip's own divider-domain RTL. It has one input vector and one output vector, because vlnggen reorders separate ports:

| Port | Width | Bits |
|---|---|---|
| control | 2 | {div_clk, rst_n} |
| ratio | 5 | ratio[4:0] |

The configuration is set by the wrapper's parameters NINT, NUM, DEN and SEED, which are given to Verilator when the library is built as divider_domain's reset set. The wrapper refuses an illegal set at build time. No set is ever committed and no search is forced, so the ratio sequence is the modulator's own. The wrapper also holds the ratio at NINT until the first div_clk edge, because compiled registers start at zero and the model sees no reset edge at time zero. For the same reason divider_domain feeds the modulator its reset set as constants until a first commit. The library gets no reference, so its reference monitor flags a lost reference, which acts only on outputs that the wrapper leaves open.

You build the two standard configurations with

    scripts/build_cosim.sh

and any other one with `scripts/build_cosim.sh NAME NINT NUM DEN SEED`. Each lands in build/cosim/NAME/ as modulator_cosim.so, with its settings in a file named config. The script skips a library that is newer than each of its RTL files and has the same settings. It needs ngspice with its vlnggen script, Verilator and g++.

| Name | NINT | NUM | DEN | SEED | N |
|---|---|---|---|---|---|
| n24p46 | 24 | 23 | 50 | 15 | 24.46, the loop configuration |
| n24 | 24 | 0 | 50 | 0 | 24, integer |

One build takes about 13 s, of which vlnggen's C++ compile is about 11 s. vlnggen names its output after the first source file and mishandles the .sv suffix and folder names, so the script builds in an empty folder and takes whichever library appears there.

### Subcircuit

spice/modulator.spice holds `.subckt modulator vdd vss div_clk rst_n r4 r3 r2 r1 r0 params: tco=200p`. div_clk drives a kit clkbuf_1 (the clock pin load) and an adc_bridge with its threshold at vdd/2. The d_cosim instance drives dac_bridges with 100 ps edges, which feed five kit buf_1 cells, so that the ratio reaches the divider through transistors. In d_cosim's node lists the first node is the most significant bit. The subcircuit holds 24 transistors and six wire estimates of 20 fF (div_clk and r4..r0).

The including deck must give the supply as `.param vdd`, the library as `.param modulator_lib`, and the kit's standard cells:

    .include $ROOT/spice/modulator.spice
    .param modulator_lib="/abs/path/build/cosim/n24p46/modulator_cosim.so"
    x_modulator vdd vss div_clk rst_n r4 r3 r2 r1 r0 modulator tco=290p

d_cosim opens the library relative to ngspice's working folder, so give an absolute path, written into the deck by the bench. A deck that does not set modulator_lib stops with "Undefined parameter". tco stands for the ratio register's clock-to-output and should follow the corner:

| Corner | tco |
|---|---|
| tt | 200p (the default) |
| ss_hot | 290p |
| ff_cold | 145p |

These are the larger of the rise and fall delays of a kit dfrtp_1 driving a buf_1, clocked through a clkbuf_1, from the register run of benches/cosim_check.py.

### Hazards

- A $error or $fatal inside the library hangs ngspice rather than stopping it, because the shim frees its Verilator context after set-up. A library must never reach one, which is why divider_domain starts from constants.
- A d_cosim that cannot load its library prints only a line with "Message:" and the run goes on with the outputs at 0. Check the log for it, as benches/cosim_check.py does.
- The outputs read 0 until the first output event has passed the buffers, 0.52 ns after time zero at tt (ratio_valid_from_ns).
- The adc_bridge turns the clock crossing into an event at the first time point after it, so the ratio edges move by up to one time step.
- The shim that vlnggen compiles keeps the previous outputs in a static table, so use one instance per library file.

## Results

benches/cosim_check.py clocks the subcircuit at 100 MHz through a kit clkbuf_2 for 120 cycles after reset, loads each ratio line with a kit inv_2, and reads r4..r0 in the middle of each cycle against the reference. Delays are from div_clk at vdd/2 to each ratio line at vdd/2. The figures are from the schematic level (kit cell transistors and wire estimates, no layout) with the logic as the Verilator model of the n24p46 library.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Register clock to output, rise / fall (ps) | 183 / 199 | 266 / 287 | 135 / 144 |
| Ratio delay after div_clk, rise (ns) | 0.595 | 0.751 | 0.471 |
| Ratio delay after div_clk, fall (ns) | 0.487 | 0.645 | 0.364 |
| Ratio 10-90% rise time, largest (ps) | 477 | 573 | 414 |
| Ratio 90-10% fall time, largest (ps) | 200 | 296 | 145 |
| Ratio settled (90% of a rise, 10% of a fall), latest (ns) | 0.884 | 1.102 | 0.718 |
| Cycles compared / mismatches | 120 / 0 | 120 / 0 | 120 / 0 |

The ratio register delay used in each run is the larger register figure of its corner. The transient uses a 20 ps largest step and takes 27 to 36 s at any corner on this machine, and the whole run takes 35 to 44 s including the kit's .lib call. The integer library (`--config n24`) holds 24 for all 120 cycles at tt.

## Verification

`python3 -m pytest tests/test_mash.py` checks the following:

- The Python reference in benches/mash_reference.py, written from the equations above as three stages and two difference operators, against a sequence worked by hand, its period of 100 at 23/50, a mean of exactly K/M over a whole period for several fractions, the range at 23.41, and its refusal of illegal settings.
- rtl/mash111.sv in Icarus through tests/mash_tb.sv, cycle by cycle against the reference at 23/50 from seeds 0 and 17, at 23.41 with M = 65535 for 3000 cycles, in integer mode at Nint 16, 24 and 31, and across a restart with a new seed. Reset is checked before the first clock and in mid-run, and Nint = 31 with K = 23 must raise the out-of-range error.
- A Verilator lint with -Wall, and the wrapper's refusal of an illegal set.
- Both libraries in ngspice through spice/modulator.spice, with the kit cells replaced by resistors so that no models load.
- The waveform measurements of benches/cosim_check.py on synthetic signals.

A missing iverilog, vvp, verilator or ngspice fails the test that needs it. The transistor run is `python3 benches/cosim_check.py`, with `--corner ss_hot` or `--corner ff_cold`, and `--config n24` for the integer library. It prints its figures as `name = value` lines and exits non-zero on any mismatch or simulation error.
