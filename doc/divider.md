# Divider

The divider turns the buffered oscillator clock `ck` into `div_clk`, which has one rising edge every N oscillator cycles, with N = 16 to 31 taken from the ratio `r4..r0`. It is a pulse-swallow chain of three leaf cells. The TSPC prescaler divides `ck` by 4 or 5, and the counters count its output and set its modulus so that each output period holds N = 4P + S oscillator cycles, with P = r[4:2] (4 to 7) and S = r[1:0] (0 to 3). The retimer moves the counters' output back onto an edge of `ck` before it leaves the block.

`spice/divider.spice` connects the three cells and adds wire estimates on `ck` (12 fF), `ps_out` (15 fF), `mc` and `div_out` (4 fF each). The whole divider contains 175 transistors.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V supply, ground |
| ck | in | Oscillator clock, full-swing CMOS from `vco_buffer` |
| r4..r0 | in | Ratio N, 16 to 31, from the modulator |
| ps_out | out | Prescaler output, ck / 4 or ck / 5, for `freq_counter` |
| div_clk | out | Retimed divider output for the phase detector and the modulator |
| hold | in | Active high, from the sequencer (`div_hold` of `pll`). Holds the counters in their load state (see Hold) |

| Cell | Ports | Transistors |
|---|---|---|
| prescaler | vdd vss ck mc ps_out | 37 |
| div_counters | vdd vss ps_out r4 r3 r2 r1 r0 mc div_out hold | 115 |
| retimer | vdd vss ck ps_out div_out div_clk | 23 |

Inside the divider, `mc` is high to make the prescaler divide by 5, and `div_out` is low for one prescaler cycle in each output period.

## Prescaler

The prescaler (`cells/prescaler.sch`, 37 transistors) holds three TSPC flops. With q1, q2 and q3 as the state, the next state is q1 = not (q2 or q3), q2 = q1 and q3 = mc and q2 and not q1. The cell stores q1 and q3 inverted, so each flop's first stage is a plain NAND or inverter, and one inverter makes q2b for flop 1.

| mc | Cycle of q1 q2 q3 | Division |
|---|---|---|
| 0 | 000, 100, 110, 010 | 4 |
| 1 | 000, 100, 110, 010, 001 | 5 |

Because q3 samples `mc` only in state 010, the modulus is decided at one `ck` edge of each prescaler cycle. `ps_out` is one inverter from q2, so it rises just after that edge and the counters have four oscillator periods to settle `mc` for the next decision. Every state outside the cycle (001, 011, 101, 111) joins it within two clocks for either value of `mc`.

The NMOS are `nfet_01v8_lvt`. The PMOS are the standard `pfet_01v8` at 0.15 um, because `pfet_01v8_lvt` has a 0.35 um minimum length and gives less current per width (118 against 154 uA/um at ss, 125 C, from an operating point run).

Note that in every TSPC flop of the divider the clock PMOS of the first stage sits next to the stage's output x, below the data pull-up. With the clock device at the supply side, x floats low while the clock is high, and an input that turns on a data PMOS shares the charge of the pull-up's inner nodes onto x. In the first counter this raised x to about 1 V and the second stage evaluated it as a 1.

## Counters

The counters (`cells/div_counters.sch`, 115 transistors) run on the rising edge of `ps_out`. The program counter holds c2, g1 and g0. The low bits g1 g0 are a Johnson counter that steps 00, 01, 11, 10, and c2 clears when they leave 10. State 011 is the terminal state. It asserts the load, which at the next `ps_out` edge sets c2 = 1, g1 = not r3 and g0 = r3 xor r2. The counter then passes through exactly P states, for example 110, 000, 001, 011 for P = 4.

The swallow counter s1 s0 loads r1 r0 on the same edge and counts down to 00, where it stays. `mc` is high while s1 s0 is not zero, so the S prescaler cycles after the first one in each output period divide by 5. The load forces `mc` low in the terminal state. In normal operation the swallow counter is already at zero there, but after start-up this keeps a stale swallow count out of the first period.

`div_out` is low for the one prescaler cycle of the terminal state. Because the load happens only in state 011, the ratio is taken exactly once per output period. r4 is 1 for every legal ratio and is not used, so the top bit of P is always loaded as 1.

The load is decoded by an AOI gate, ldb = not ((c2b and g1 and g0) or hold), followed by an inverter. A PMOS on `hold` (1.68 um) is placed in series with the three 0.84 um pull-ups of the decode, and an NMOS on `hold` (0.42 um) in parallel with its series stack. With `hold` low the gate is the plain terminal-state decode. The series PMOS is twice as wide as the pull-ups. It delays the fall of `ld` after the load edge by 60 ps at ff and 91 ps at ss (0.18 to 0.24 ns and 0.33 to 0.43 ns, development runs of this bench's pulse-source deck at 2.8 GHz and ratio 31, against the cell without `hold`), so the fall still comes no later than the rise of `ld` after the terminal edge (0.32 ns at ff, 0.55 ns at ss), which the change leaves as it was. The counters' slowest path is therefore unchanged, and both come well inside a prescaler cycle of 1.4 ns.

## Retimer

The retimer (`cells/retimer.sch`, 23 transistors) has a TSPC flop on `ps_out` and a static-output flop on `ck`. The first flop turns `div_out` into `pulse`, which is high for one prescaler cycle and changes about 160 (ff) to 260 ps (ss) after a `ck` edge with the bench's loads. The last flop is a master-slave pair of clocked inverters with a local `ckb`, followed by two inverters that drive `div_clk`. It samples `pulse` on the next rising edge of `ck`, and `div_clk` rises 136 ps (ff), 173 ps (tt) or 223 ps (ss) after that edge. Note that the last flop must not be TSPC, because a TSPC output droops by about 0.4 V at every clock edge while it holds a 1, and `div_clk` clocks the detector's flip-flop.

The bench loads `div_clk` with a `sky130_fd_sc_hd__dfrtp_1` clock input, a `clkbuf_1` input for the modulator's clock tree and 10 fF of wire, and `ps_out` with a `clkbuf_1` input and 10 fF for the frequency counter.

## Frequency counter

`freq_counter` (`cells/freq_counter.sch`, 140 transistors) counts the rising edges of `ps_out` while the logic holds `count_window` high, and holds the count on driven nodes once the window has closed. The band search forces the ratio to 24, so the prescaler divides by 4 throughout and a window of 256 reference cycles holds 0.64 us of oscillator cycles, 1.56 MHz a count. The schematic is generated by `scripts/freq_counter_schematic.py`, so you edit the script and run it again rather than the schematic.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V supply, ground |
| ps_out | in | Prescaler output |
| count_window | in | From the logic on the reference clock. The count runs while it is high |
| count_clear | in | From the logic, active high for at least 2 reference cycles before a window. Sets every bit to 0 |
| count11..count0 | out | The count, most significant first, stable once `count_window` has been low for 4 reference cycles and held until the next clear |

### Counting stages

Bits 0 to 9 are a ripple chain of TSPC toggle stages of 12 transistors each. Each stage is clocked by the carry of the stage below, and the carry is a pulse that leaves its rest level only while the stage toggles from 1 to 0. A stage's clock therefore sits at its rest level whenever the counter is idle, and at that level every node of the stage is driven. Because a carry rests low on a falling-edge stage and high on a rising-edge stage, the two kinds alternate.

| Stage | Bits | Clock at rest | Toggles on | Bit node | Carry pulse |
|---|---|---|---|---|---|
| Rising | 0, 2, 4, 6, 8 | low | rising clock edge | first-stage output | low |
| Falling | 1, 3, 5, 7, 9 | high | falling clock edge | third-stage output | high |

Each stage is the 9-transistor TSPC toggle with its clock switches next to the stage outputs, plus two keepers on the third stage and a clear transistor. At rest the first stage drives the bit's inverse from the bit and the second stage holds the carry at its rest level, so only the third stage would float. The keepers close that loop. One sits in parallel with the third stage's clock switch, where it never fights a toggle. The other takes its gate from the node between the first stage's two series transistors, which the moving output pulls away once it passes the threshold of the lower one. Until then that node floats where the rest left it, so the keeper is still on as a toggle starts.

In a falling stage the node charges towards vdd less a threshold while the bit rests at 0, and after a long rest, such as a clear, it reaches 1.10 V (ss, 1.71 V, -40 C) to 1.42 V (ff_cold). The keeper for 0 is therefore 1 um long, so that the two series PMOS raise the bit past mid-supply against it at every corner. In a rising stage the two series NMOS pull the inverse below a fifth of the supply even with the keeper's gate at 0 V, so that keeper keeps 0.3 um.

| Keeper for 0, falling stage | tt | ss_hot | ff_cold | ss, 1.71 V, -40 C | ff, 1.71 V, 125 C |
|---|---|---|---|---|---|
| Gate after a long rest | 1.37 V | 1.29 V | 1.42 V | 1.10 V | 1.41 V |
| Bit against the keeper, L = 1 um | 1.50 V | 1.51 V | 1.46 V | 1.55 V | 1.43 V |
| Bit against the keeper, L = 0.3 um | 0.57 V | 1.08 V | 0.37 V | 1.27 V | 0.64 V |

These are DC runs of one falling stage with the widths of bits 2 to 9, outside the bench, with the two PMOS fully on and the keeper's gate at the level where it settles at rest. The lower NMOS of the first stage turns on at 0.46 to 0.76 V. At rest the 1 um keeper holds the bit at 0.1 V with 4.0 uA at 125 C and 1.71 V on ff, 44 times the leakage of the off pull-ups.

Bit 10 is a static latch that the high carry pulse of bit 9 sets, and `count11` is tied low. The count is therefore exact up to 2047, which corresponds to 3.2 GHz, while the oscillator's highest band stays below 2.8 GHz at every corner.

Note that a carry pulse leaves its rest level through two series transistors and returns through one. If the return device were as strong as the pair, each stage would shorten the pulse by the difference of the two delays, and in a development run of the first cut the carry had shrunk to a runt by bit 9. The rest device is therefore the weaker one (`rest_n` and `rest_p` in the script), so the pulse keeps its width along the chain.

### Window and clear

`count_window` is sampled on each rising edge of `ps_out` by a rising-edge TSPC flop, which gives its inverse `sample_b`. A NOR of `ps_out` and `sample_b` makes `gclk`, the clock of bit 0. The sample changes only while `ps_out` is high, when the NOR holds `gclk` low whatever the sample, so `gclk` cannot glitch and the sample has half a `ps_out` period to settle before it is used. Bit 0 evaluates while `gclk` is high, that is, in the low half of each `ps_out` period that follows a rising edge which found the window high. The count is therefore the number of `ps_out` rising edges that found the window high, and the sampling delay is the same at both ends of the window. Outside the window `gclk` stays low, which is bit 0's rest level. A long PMOS on `sample_b`, gated by `gclk`, holds the closed state if `ps_out` stops low.

`count_clear` drives one NMOS in every stage and gates nothing else. In a falling stage it pulls the bit low directly. In a rising stage it pulls down the node between the first stage's PMOS, which turns on the keeper that raises the inverse and pulls the bit low through the clock switch. A clear on the bit node itself left a rising stage set, because the node between the PMOS stayed high and the keeper stayed off. In the bit-10 latch, `count_clear` is the source of the NMOS on the inverse, so that a clear lifts the inverse and the weak PMOS on the bit lets it fall.

### Checks in the oscillator bench

The oscillator bench (`benches/vco.py`, see `doc/vco.md`) checks the counter at each corner in three runs. In the first, the oscillator in its top band at 0.75 times the supply clocks the prescaler, and the counter counts `ps_out` for 3 reference cycles from 1016, so that every toggle stage changes and the carry into bit 10 sets its latch. Initial conditions on the outputs set that start, because every stage holds its state at rest. The count is read 4 reference cycles after the window closes and compared with the number of `ps_out` rising edges between the window's edges at the cell's input, and a clear of 2 reference cycles follows.

The second run holds the count. `ps_out` comes from a `clkbuf_4` at the rate that the first run measured, with its phase set so that both window edges fall between `ps_out` edges. It runs for 10 reference cycles after the window and then stops low, which leaves the window sample on its keeper. The count is read at the logic's time and 5 us after the window closes, and a clear follows. The run uses steps of up to 200 ps, so that 5 us take well under a minute.

The third run counts from a clear as the band search does. `count_clear` is high for 4 reference cycles and low for 1, then `count_window` is high for 256, each through a kit `buf_2` with the logic's 0.3 ns delay after the reference grid. The counter starts from 1016, as a previous window may leave it. `ps_out` comes from a `clkbuf_4` that runs throughout, once at the rate that the first run measured and once at 100 MHz, where each stage rests longest between its carries. The count is read 4 reference cycles after the window closes. The run takes steps of up to 25 ps, because a stage that toggles after a long rest fights its keeper for a few hundred picoseconds, and with the earlier keeper and 200 ps steps that fight came out differently at tt (doc/design_failures.rst, Divider). This is the run that finds a stage that stalls after a long rest, which the first two runs cannot, because their stages toggle again a few counts after their last change.

| Figure | Meaning |
|---|---|
| counter_errors | Largest difference from the exact count over the first run's read and the second run's two reads |
| counter_clear_bits | Most bits still set after a clear, over both runs |
| counter_hold_errors | Difference from the exact count 5 us after the window closes |
| counter_search_errors | Largest difference from the exact count over the third run's two rates (row counter_search) |
| counter_search_top_count, counter_search_low_count | The third run's count at the top band's rate and at 100 MHz, with `_exact` beside each |
| counter_edge_margin_ps, counter_hold_edge_margin_ps, counter_search_edge_margin_ps | Least time between a window edge and a `ps_out` rising edge in each run |

The figures below come from the CI run of commit a4b2893, with the counter's schematic and the extracted prescaler. The whole bench took 14.9 min at tt, 12.8 min at ss_hot and 16.9 min at ff_cold inside that run, of which the third run took about 5 min and the hold run under 1.

| Corner | ps_out | First run | Hold run at the logic's time | Hold run 5 us later | Search window at ps_out | Search window at 100 MHz | Bits set after the clears |
|---|---|---|---|---|---|---|---|
| tt | 656.66 MHz | 20 of 20 | 20 of 20 | 20 of 20 | 1681 of 1681 | 256 of 256 | 0 |
| ss_hot | 637.52 MHz | 19 of 19 | 19 of 19 | 19 of 19 | 1632 of 1632 | 256 of 256 | 0 |
| ff_cold | 671.00 MHz | 20 of 20 | 20 of 20 | 20 of 20 | 1718 of 1718 | 256 of 256 | 0 |

The least time between a window edge and a `ps_out` rising edge was 533.7, 186.2 and 169.6 ps in the first run, 441.8, 545.9 and 543.9 ps in the hold run and 607.6, 591.1 and 430.3 ps in the third run at the top band's rate, at tt, ss_hot and ff_cold.

Note that the sample decides some tens of picoseconds after `ps_out` crosses mid-supply, so a window edge within about 70 ps of a `ps_out` rising edge may count that edge or not. The band search's cal_fail test allows half a band step plus two counts.

Development runs of the third run's deck outside the bench, on the present schematic with the bench's 25 ps steps, show the margins. At ss_hot it counted 1997 of 1997 at 780 MHz, just under the 800 MHz at which a window reaches 2048 counts. At the crossings (ss, 1.71 V, -40 C and ff, 1.71 V, 125 C) it counted 1766 of 1766 at 690 MHz and 256 of 256 at 100 MHz.

## Ratio timing

The modulator presents a new ratio after each rising edge of `div_clk`, valid from 1.5 ns after that edge until the next one. The counters load it at the `ps_out` edge that ends the terminal state, which comes one oscillator period plus the `div_clk` delay before the next `div_clk` edge. The output period that starts at a `div_clk` rising edge therefore holds the ratio that `r4..r0` carry at that edge, which is the one the modulator presented after the edge before. At tt this leaves about 3.8 ns of setup at 2.8 GHz and N = 16, and the ratio stays stable for about 0.4 ns plus the modulator's own delay after the load.

## Start-up

The divider has no reset. From any state that the operating point gives, the program counter reaches its terminal state within seven prescaler cycles, and the first `div_clk` edge follows that first load. In every run below the count was right from the first output period. The first period from t = 0 up to that first edge is a partial one and is not counted. You can therefore count every period after the first `div_clk` edge.

## Hold

The sequencer restarts the divider in step with the reference before it enables the pump. It raises `hold` (the logic's `div_hold`) for the last four reference cycles before the pump is enabled, and `hold` falls at the reference edge at which `en_cp` rises. Without the restart the pump started at whatever phase the divider had after the band search, and at ff_cold the model's detector paired each divider edge with the next reference edge and drove vtune to ground (doc/design_failures.rst, Model).

While `hold` is high, `ld` is high, so every `ps_out` edge loads the ratio into both counters again, `mc` stays low, the prescaler divides by 4 and `div_out` stays low. When `hold` falls, `ld` falls and the counters go on from the state that the last `ps_out` edge loaded, as they do after a terminal state. Because the retimer turns a low `div_out` into a high `div_clk`, `div_clk` is high for the whole hold and has no edge at the release.

| Event | div_clk |
|---|---|
| hold rises | One rising edge, one `ck` cycle after the first or second `ps_out` edge that follows, unless the counters were in their terminal state. The period under way is cut short |
| hold high | High, no edges |
| hold falls | Falls one `ck` cycle after the first `ps_out` edge that follows |
| First rise after the release | N cycles after the last `ps_out` edge before the release, plus the retimer's latency of one cycle and its delay, as at the end of any period |

The first period after the release therefore holds exactly N cycles, counted from the last `ps_out` edge before the release, and every later period holds its ratio. `ld` falls 0.23 ns (ff_cold) to 0.36 ns (ss_hot) after `hold` crosses mid-supply. A release so close to the next `ps_out` edge that `ld` is still high there counts from that edge instead, and its first period ends N cycles after it. In the bench runs an edge that came as `ld` crossed mid-supply still let the counters go on, and one that came 100 ps before that crossing loaded them once more at ff_cold but not at tt or ss_hot.

The model's divider follows the same law: it loads at every prescaler edge while held, keeps `div_clk` high, and gives its first rising edge N cycles after the last load. Because `hold` falls at the edge that releases the detector's reset, the detector first sees the next reference edge and the end of the first period, which lie within about one prescaler cycle of each other once the search has set the band. An earlier version of the model's divider gave an edge at the release itself. With `hold` falling one reference cycle after the pump was enabled, that version would have hidden an UP pulse of about one reference period that the transistors give.

## Verification

`benches/divider_check.py` is the development bench. It clocks the divider at 2.8 GHz through 100 ohm and two inverters (about 30 ps edges), and drives `r4..r0` from an XSPICE `d_state` table stepped by `div_clk` with a 1.35 ns clock delay, through `sky130_fd_sc_hd__buf_2` cells. The divider has its own supply for the power figure. The counts come from `benches/count.py`.

```
make netlists
python3 benches/divider_check.py                      # tt ss ff, ratios 16, 31 and a sequence
python3 benches/divider_check.py --start              # prescaler from all eight states
python3 benches/divider_check.py --cases fixed16 --frequency 2.46e9
python3 benches/divider_check.py --hold              # hold and release on the oscillator, see below
```

The sequence case steps through 20, 28, 23, 31, 16, 24, 17, 30, 21, 27, 19, 25, 18. The settling margin is the time from each change of `pulse` to the next rising edge of `ck`, as a share of the `ck` period, and must lie between 0.25 and 0.75. The bench exits non-zero on any wrong period after the first or any margin outside that range. The rows below are from the schematic with the kit's corner models (tt 1.8 V 27 C, ss 1.71 V 125 C, ff 1.89 V -40 C), 2.8 GHz, run with `--periods 10`. Wrong periods counts from the second output period, and wrong from start is the number of wrong periods at the start of the run.

| Corner | Ratio | Periods | Wrong periods | Wrong from start | Settling margin | Power |
|---|---|---|---|---|---|---|
| tt | 16 | 13 | 0 | 0 | 0.43 to 0.44 | 0.46 mW |
| tt | 31 | 12 | 0 | 0 | 0.43 to 0.44 | 0.43 mW |
| tt | sequence | 13 | 0 | 0 | 0.43 to 0.44 | 0.45 mW |
| ss | 16 | 13 | 0 | 0 | 0.27 to 0.28 | 0.43 mW |
| ss | 31 | 12 | 0 | 0 | 0.26 to 0.29 | 0.40 mW |
| ss | sequence | 13 | 0 | 0 | 0.25 to 0.29 | 0.42 mW |
| ff | 16 | 13 | 0 | 0 | 0.55 to 0.57 | 0.49 mW |
| ff | 31 | 12 | 0 | 0 | 0.56 | 0.46 mW |
| ff | sequence | 13 | 0 | 0 | 0.55 to 0.57 | 0.48 mW |

These rows were made before the counters had their `hold` input. A rerun of ratio 31 at tt with it (`--corners tt --cases fixed31 --periods 4`) counted all 6 periods right, with a settling margin of 0.43 to 0.44 and 0.43 mW.

Note that at 2.8 GHz the ss margin is down to 0.25, because the retimer's delay is a fixed time and 2.8 GHz lies above the output range. Over the output range itself the margin stays between 0.36 and 0.64 (ratio 16, `--periods 3`).

| Corner | Settling margin at 2.34 GHz | Settling margin at 2.46 GHz |
|---|---|---|
| tt | 0.52 to 0.53 | 0.50 to 0.51 |
| ss | 0.39 | 0.36 |
| ff | 0.63 to 0.64 | 0.61 to 0.62 |

The whole divider draws 0.40 to 0.49 mW at 2.8 GHz, well under the 4 mW budget of its three cells, because the TSPC flops carry no static current and the counters run at a quarter of the oscillator's rate.

With `--start`, eight prescalers on one clock are each set by `.ic` to one of the eight states, and the state is decoded before every clock edge. Every state had joined the cycle after at most one clock edge at tt and ff and two at ss, for either value of `mc`, and each `ps_out` train was regular from its second edge. At ss the first edge of the bench's clock, which starts from the operating point, is too weak to clock the flops, and it is one of the two.

### Hold runs

With `--hold` the bench runs the divider on the transistor oscillator instead of the pulse source, because the release must be placed against real `ps_out` and `ck` edges. The deck is the oscillator bench's divider deck (the highest band at 0.75 of the supply), with the models and passives of signoff's corners (tt, ss_hot, ff_cold) in a header written by `scripts/crossings.py`. The ratio is 23 (P = 5, S = 3), so `mc` is high in three prescaler cycles of every period. `hold` comes through a `sky130_fd_sc_hd__buf_2` and 5 fF of wire and rises at 24 ns, in the middle of a period. Five runs release it:

1. at 48 ns, an arbitrary point of the prescaler cycle,
2. two oscillator cycles later, which is half a `ps_out` period,
3. to 5. where `ld` falls 100 ps before, at, and 100 ps after the `ps_out` edge that preceded the first release.

The oscillator bench's own divider runs at ratios 16 and 31 follow with `hold` low, so the speed of the counters at the top band is checked at the same corner. For each release the bench prints the delay from `hold`'s rise to the edge it causes, the `div_clk` edges while `hold` is high after that one, the release's place in the `ps_out` cycle, the delays from `hold`'s fall to the fall of `ld` and the rise of `div_out`, the delay to the first `div_clk` rise, the first period in oscillator cycles from the last `ps_out` edge before the release (less the retimer's latency, taken from the next period), and the counts of three later periods. It exits non-zero if a `div_clk` edge comes while `hold` is high after the first, if the first period is not N (N or N + 4 for the last three releases, which may fall within `ld`'s delay of an edge), or if any later period or any period of the ratio 16 and 31 runs is wrong. The measurement is `release_figures` in `benches/divider_check.py`, with its tests in `tests/test_divider_hold.py`.

```
python3 benches/divider_check.py --hold --corners ss ff     # 6 to 11 minutes a corner
```

The results below come from one such run at each corner, on the schematic netlists. It took 8.6 min at tt, 8.0 min at ss_hot and 11.0 min at ff_cold on a machine shared with other runs. Phases are the release's place in the `ps_out` cycle as a share of it, and first periods are counted from the last `ps_out` edge before the release.

| Corner | ck | Entry edge after hold rises | ld after hold falls | Releases 1 and 2: phase, first rise after it | First periods 1 and 2 | First periods 3 to 5 | Later periods wrong | Ratio 16 and 31 periods wrong |
|---|---|---|---|---|---|---|---|---|
| tt | 2.687 GHz | 0.87 ns | 0.29 ns | 0.60, 8.09 ns and 0.10, 8.83 ns | 23, 23 | 23, 23, 23 | 0 of 15 | 0 of 8 |
| ss_hot | 2.606 GHz | 1.70 ns | 0.36 ns | 0.84, 7.99 ns and 0.34, 8.76 ns | 23, 23 | 23, 23, 23 | 0 of 15 | 0 of 8 |
| ff_cold | 2.749 GHz | 2.46 ns | 0.23 ns | 0.11, 8.60 ns and 0.61, 7.88 ns | 23, 23 | 23, 23, 27 | 0 of 15 | 0 of 8 |

Every run had no `div_clk` edge while `hold` was high, apart from the one edge that follows its rise. At ff_cold that edge came after the second `ps_out` edge, because `div_out` fell 27 ps after the first. A release with `ld` still high at a `ps_out` edge counted from that edge (27 cycles from the edge before), and none left the counters in a state that miscounted. In the normal periods of these runs `ld` fell 0.31 ns (ff_cold), 0.40 ns (tt) and 0.52 ns (ss_hot) after the load edge, against a prescaler cycle of 1.46 to 1.54 ns.

## Counting measurement

`benches/count.py` is shared with the oscillator and loop benches. `edge_times(time, wave, threshold, rising=True)` gives the crossing times of a sampled waveform, linearly interpolated. `count_cycles(clock_edges, divider_edges, expected)` counts the oscillator rising edges in each divider period, from just after one divider rising edge up to and including the next, and returns the counts and the number of periods that differ from `expected`, which must hold one ratio for each period. It raises `CountError` for an empty, unsorted or non-finite edge list, a wrong number of expected ratios, a clock that does not span the divider edges, and a clock with a gap over 1.5 periods or a glitch under half a period. `count_waves` does both steps on two waveforms.
