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
- `ck` has as many rising edges as the source,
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

Every result below comes from `signoff sim signoff/prescaler.toml prescaler --corner C` at commit dd6ea4f, with `--schematic` where the netlist is the schematic.

| Corner | Netlist | f_max (GHz) | First failure (GHz) | Count error (cycles) | Delay ck to ps_out (ps) | ps_out swing (V) |
|---|---|---|---|---|---|---|
| tt | extracted | 3.425 | 3.450 | 1 | 149.8 | 1.861 |
| ss_hot | extracted | 2.675 | 2.700 | 1 | 185.3 | 1.771 |
| ff_cold | extracted | 4.325 | 4.350 | 1 | 131.9 | 1.945 |
| tt | schematic | 5.575 | 5.600 | 1 | 160.8 | 1.866 |
| ss_hot | schematic | 4.375 | 4.400 | 2 | 152.5 | 1.777 |

The row is met at every corner, with 3.6 % of margin at ss_hot. The layout's capacitance lowers f_max at ss_hot from 4.375 GHz on the schematic to 2.675 GHz.

At ss_hot the first failure adds one cycle to every period (4 becomes 5, 5 becomes 6), so one state is held for two clocks. The stage that holds it was found in the bench's ss_hot deck at 2.7 GHz on the extracted netlist (0d95a0d), cut to the two copies that start in 000 and run with the flop nodes written out. After the edge into 110, q2 crosses mid-rail 154 ps after `ck` and q2b 242 ps after it. Flop 1 then has to charge `x1` through its two series PMOS (MP12 and the clock switch MP11) in what is left of the low phase, and `x1` reaches only 0.76 V by the next rising edge. `y1` then falls only to 0.88 V, q1b stays low, and the prescaler stays in 110 for one more cycle. At tt and ff_cold the first failures instead leave some periods one cycle short or long.
