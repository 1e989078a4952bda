# Prescaler speed

The TSPC 4/5 prescaler (`cells/prescaler.sch`, see doc/divider.md) is the fastest part of the divider, because it runs on the oscillator clock `ck`. Its own row, prescaler_speed in `signoff/prescaler.limits.toml`, asks that both moduli count right up to 2.583 GHz (2.46 GHz plus 5 %) from every start state of its three flops, on the extracted layout at tt, ss_hot and ff_cold. The command bench `prescaler` (`benches/prescaler.py`) measures that frequency as `prescaler.f_max_ghz`.

## Testbench

Each frequency is one ngspice run with 16 copies of the prescaler, one for each start state of q1, q2 and q3 at each value of `mc`. Every copy has its own driver and load.

| Net | Source or load |
|---|---|
| ck | A full-swing sine (0 V to the supply, starting at 0 V) through 100 ohm into the two inverters of the `ck_div` branch of `cells/vco_buffer.sch`, with the buffer's device sizes (first stage 3/6 um with its 10 um footer, output stage 6/12 um), plus 12 fF of wire (`c_wire_ck` of `spice/divider.spice`) |
| mc | Held at 0 V (divide by 4) or at the supply (divide by 5) |
| ps_out | The 20 devices of `div_counters` whose gates are on `ps_out`, read from `build/cells/div_counters.spice`, plus 15 fF of wire (`c_wire_ps_out`) |
| q1b, q2, q3b | Set by `.ic` to the start state. `ck` starts low, so the state holds until the first rising edge |

The buffer's coupling capacitor and 30 kohm bias resistor are left out of the driver, because with them `ck` starts at mid-rail and every flop sits at its trip point in the operating point. The counters enter as their input gates only, with drain and source at their own rail. With the whole counter cell in each of the 16 copies, a run took three minutes at tt, against about 20 s with the input gates alone.

Each transient lasts 36 cycles of `ck` with trapezoidal integration and a step of a fiftieth of a cycle. The first 5 cycles are a settling allowance, since every state joins the cycle within 2 clocks. After it, `benches/prescaler_measure.py` takes the rising mid-rail crossings of `ck` and `ps_out` at the cell's ports and counts the `ck` edges in each `ps_out` period. A case counts right when all of the following hold after the allowance:

- it has at least 5 whole output periods, and each holds exactly 4 (`mc` = 0) or 5 (`mc` = 1) `ck` cycles,
- no more than one period's worth of `ck` cycles follows the last `ps_out` edge,
- `ck` has at most one rising edge fewer than the source over the same time,
- every excursion of `ck` and `ps_out` past mid-rail reaches 80 % of the supply, and every one below it reaches 20 %.

The frequency starts at 2.4 GHz and rises in steps of 0.4 GHz until a case fails (or falls until all pass). The interval between the last passing and the first failing frequency is then halved 4 times, so f_max is known to 25 MHz. The search stops at 8 GHz and at 1 GHz.

## Running the bench

You run the bench from the project root, after `make netlists` and `make layout`:

    signoff sim signoff/prescaler.toml prescaler --corner ss_hot

Add `--schematic` to simulate the schematic netlist instead of the extracted one. The run takes 2 to 6 minutes a corner on the extracted netlist and prints each frequency with the cases that failed. The bench exits non-zero when ngspice fails or a record cannot be read.

| Figure | Meaning |
|---|---|
| f_max_ghz | Highest frequency at which all 16 cases count right, below the lowest failing one found |
| first_fail_ghz | Lowest failing frequency found |
| count_error_cycles | Largest distance in cycles from the modulus, in the worst case at first_fail_ghz |
| ps_out_swing_v | Least peak-to-peak swing of `ps_out` over the cases at f_max |
| ck_swing_v | Least peak-to-peak swing of `ck` at f_max |
| delay_ck_ps_out_ps | Largest mean delay from a rising edge of `ck` to the rising edge of `ps_out` that follows it, at f_max |

The log also names the worst case at first_fail_ghz with its periods.

## Results

Every result below comes from `signoff sim signoff/prescaler.toml prescaler --corner C`, with `--schematic` where the netlist is the schematic. The bench is the same at both commits, and the extracted rows are on the layout merged at fcd0018.

| Corner | Netlist | f_max (GHz) | First failure (GHz) | Count error (cycles) | Delay ck to ps_out (ps) | ps_out swing (V) | Commit |
|---|---|---|---|---|---|---|---|
| tt | extracted | 3.925 | 3.950 | 1 | 168.5 | 1.861 | fcd0018 |
| ss_hot | extracted | 3.050 | 3.075 | 1 | 185.3 | 1.771 | fcd0018 |
| ff_cold | extracted | 4.875 | 4.900 | 1 | 146.8 | 1.946 | fcd0018 |
| tt | schematic | 5.575 | 5.600 | 1 | 160.8 | 1.866 | dd6ea4f |
| ss_hot | schematic | 4.375 | 4.400 | 2 | 152.5 | 1.777 | dd6ea4f |

The row is met at every corner, with 18 % of margin at ss_hot. The layout's capacitance lowers f_max at ss_hot from 4.375 GHz on the schematic to 3.050 GHz. The first layout (2571372) gave 2.675 GHz there, 3.425 GHz at tt and 4.325 GHz at ff_cold with the same bench at dd6ea4f.

At ss_hot the first failures are with `mc` high, where some periods hold 4 cycles instead of 5. The stage that fails was found in the bench's ss_hot deck at 3.075 GHz on the extracted netlist of fcd0018, cut to two copies and run with the flop nodes written out. In state 010, flop 3 must pull `x3` low through its three series NMOS (on q2, q1b and `mc`) before the next rising edge. q1b has reached only about 1.0 V by then, so `x3` stays between 1.3 and 1.5 V, `y3` is partly discharged and the prescaler skips state 001. q1b rises late because in the cycle before (state 110) `x1` reaches only about 1.05 V. It is charged through the two series PMOS of flop 1 (MP12 and the clock switch MP11) only after q2 has risen and the q2b inverter has fallen, so `y1` and then q1b follow slowly. At tt and ff_cold the first failures leave some periods one cycle short or long.
