# Tuning monitor

The tuning monitor (`cells/vtune_monitor.sch`) tells the logic whether vtune lies inside the tuning window, 0.25 to
0.75 of the supply, over which the bands are measured (doc/vco.md). `tune_low` is high while vtune is below the
window and `tune_high` while it is above it. The logic counts a reference cycle towards lock only while both bits
are low, and drops lock when either rises after lock, so a loop that has run vtune to a rail can never hold lock,
and temperature drift that takes vtune out of the window starts a new search.

## Design

A ladder of kit poly resistors across the supply sets both edges. It has four equal unit pieces
(`res_xhigh_po_0p35`, L = 20 um) and two short hysteresis pieces (`res_high_po_0p35`, L = 4 um) in the order unit,
hysteresis, unit, unit, hysteresis, unit from vss. The two taps around each hysteresis piece are therefore centred
on exactly 0.25 and 0.75 of the supply whatever the two resistor types do at the corner, and the edges follow the
supply as the window does. The ladder takes about 3 uA (600 kohm), and an NMOS switch at its foot (`en`) turns
it off.

Each edge has a two-stage comparator without compensation. The low edge sits near 0.45 V, so its comparator has a
PMOS input pair, each device in its own well for headroom at 1.71 V, with an NMOS mirror load. The high edge sits
near 1.35 V and has an NMOS pair with an lvt PMOS mirror load. A standard PMOS load takes about 1.1 V at 1 uA,
which leaves the NMOS pair's drains only a few tens of millivolts above its sources. The second stage of each
comparator is twice the load device at twice its current, so the first stage balances with no systematic offset.
Kit inverters restore CMOS levels and a kit `nor2_1` with the inverted enable makes each output, so both outputs
are low while `en` is low.

The hysteresis comes from the ladder. Each comparator's reference input is switched to the tap on the far side of
its hysteresis piece once its output has changed, so vtune must come back across the whole piece (about 16 mV at
tt) before the bit clears. Note that the tap switches take their gates from the two inverters after the second
stage, never from the second stage itself. At a slow crossing the second stage can rest near mid-supply, where
neither switch conducts, and the reference input then floats and follows vtune.

The bias comes from the lock window's NMOS diode on `ib_win` (about 21 uA at tt), so the bias cell keeps its ports.
`MN_ref`, `MN_tail_high` and `MN_load2_high` are tenths of that diode (1.6 to 1.9 uA each at tt). `MN_ref` feeds a
PMOS diode, whose copies give the low comparator's tail and second-stage load. The monitor draws about 10 uA in
all. The load on vtune is the gate of one device of each input pair. An AC run of the bench's deck at tt with vtune
at the loop's lock point (0.934 V) reads 36 fF.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V supply, ground |
| vtune | in | Tuning voltage, gates only |
| en | in | `en_bias`. 0 turns the ladder off and holds both outputs low |
| ib | in | The lock window's diode on `ib_win` |
| tune_low | out | 1 while vtune is below 0.25 of the supply |
| tune_high | out | 1 while vtune is above 0.75 of the supply |

In `spice/pll.spice` the cell sits on vtune with 10 fF of wire, and each output goes to a `pll` port with 30 fF of
wire. The transistor loop, the settling run and bench monitor load each output with the D input of a kit
`sky130_fd_sc_hd__dfrtp_1`, the first flop of the logic's synchroniser. The oscillator fit decks and the settling run
replace the cell by its gate load on vtune and `ib`, since nothing in those decks reads the two bits, and the
transistor loop keeps the whole cell. That view holds both outputs low through 10 kohm, so the fit decks carry no
flops (doc/loop.md, run time).

## Bench monitor

`benches/monitor.py` runs the cell with the bias cell and the lock window's diode on `ib_win`, and drives vtune
through the loop filter's R3 and C3 (22 kohm and 0.55 pF). One transient holds vtune below the window while
`en_bias` is low, enables the bias, crosses each edge both ways on ramps of 2 mV/us over 0.04 of the supply, steps
vtune from 50 mV inside each edge to 50 mV outside and back, and ends disabled above the window. It prints:

| Figure | Meaning |
|---|---|
| low_rising_v, low_falling_v, high_rising_v, high_falling_v | vtune where the output crosses half the supply on the rising and falling ramp, and the same as a share of the supply (`_share`) |
| low_hysteresis_mv, high_hysteresis_mv, hysteresis_min_mv | Rising less falling threshold |
| low_edge_error_pct, high_edge_error_pct | Farther of the two thresholds from its window edge, in percent of the supply |
| extra_edges | Output edges beyond the first on the four ramps |
| delay_low_clear_ns, delay_low_set_ns, delay_high_set_ns, delay_high_clear_ns, delay_ns | From vtune crossing the edge to the output crossing half the supply, for each 50 mV step, and the slowest |
| tune_*_v, level_error_v | Each output's worst level in each hold, and the largest distance from its rail |
| current_ua, power_uw, off_current_na | Supply current and power with vtune at half the supply, and the current while disabled |

Its rows are in `signoff/nicfracn.toml`. The edge rows run ten fixed-seed mismatch samples at each corner.

## Results

The figures below come from bench monitor on the schematics, `signoff sim signoff/nicfracn.toml monitor --corner
CORNER -j 1`, at tt on commit e5a169b and at ss_hot and ff_cold on commit a098657. The cell and the bench are the
same in both commits. The nominal columns are the main run of each corner. Thresholds are given in volts and as a
share of the supply.

| Figure | tt | ss_hot | ff_cold | Row |
|---|---|---|---|---|
| Low edge, vtune rising | 0.4587 V (0.2549) | 0.4362 V (0.2551) | 0.4814 V (0.2547) | |
| Low edge, vtune falling | 0.4421 V (0.2456) | 0.4189 V (0.2449) | 0.4619 V (0.2444) | |
| High edge, vtune rising | 1.3585 V (0.7547) | 1.2908 V (0.7549) | 1.4263 V (0.7546) | |
| High edge, vtune falling | 1.3422 V (0.7457) | 1.2749 V (0.7456) | 1.4093 V (0.7457) | |
| Edge error, low and high | 0.485, 0.473 % | 0.506, 0.486 % | 0.563, 0.463 % | monitor_low_edge, monitor_high_edge, at most 2 % |
| Hysteresis, low and high | 16.66, 16.29 mV | 17.30, 15.88 mV | 19.56, 16.97 mV | monitor_hysteresis, at least 5 mV |
| Extra edges on the ramps | 0 | 0 | 0 | monitor_edges, 0 |
| Delay, low clear and set | 58.7, 116.2 ns | 72.3, 127.7 ns | 46.0, 96.2 ns | |
| Delay, high set and clear | 96.3, 52.3 ns | 124.0, 61.1 ns | 81.3, 43.8 ns | |
| Slowest delay | 116.2 ns | 127.7 ns | 96.2 ns | monitor_delay, at most 300 ns |
| Output level error | 0 V | 0 V | 0 V | monitor_levels, at most 0.1 V |
| Supply current and power | 10.23 uA, 18.41 uW | 9.35 uA, 15.99 uW | 12.13 uA, 22.93 uW | monitor_power, at most 50 uW |
| Current while disabled | 1.55 nA | 3.20 nA | 1.66 nA | |

Ten fixed-seed mismatch samples at each corner, from the same runs, give the spread below. Every sample met every
row that its run judged.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Worst edge error, low and high | 1.242, 1.059 % | 1.269, 1.105 % | 1.246, 1.032 % |
| Threshold sigma | 6.0 to 7.0 mV | 5.9 to 6.4 mV | 6.2 to 7.1 mV |
| Hysteresis, least | 15.88 mV | 15.73 mV | 16.64 mV |
| Slowest delay | 173.9 ns | 183.9 ns | 147.9 ns |

The edge rows were met with the first sizing too, by less margin. With input pairs of 4 x 1 um and mirror loads of
1 x 1 um (NMOS) and 2 x 1 um (PMOS), the ten samples at tt gave threshold sigmas of 7.4 to 8.9 mV and worst edge
errors of 1.33 and 1.45 % (commit 43b6c28). Most of the spread that is left is likely the ladder's, since the
mirror loads now have four times their first area and the sigma fell by only a fifth. A wider unit resistor of the
same value is the next step if the margin must grow.

## In the loop

Bench loop at tt (`signoff sim signoff/nicfracn.toml loop --corner tt -j 3`, commit a098657, schematics, run alone)
gave the figures below with the monitor in `pll`, beside those of the README's whole CI run of commit a89b7df, which
had no monitor.

| Figure | With the monitor | README, a89b7df | Row |
|---|---|---|---|
| count_errors | 0 | 0 | lock_tt, lock |
| residual_pct | 81.62 % | 81.34 % | correction_tt, correction |
| agreement_pct | 6.29 % | 4.61 % | agreement, at most 20 % |
| power_mw | 10.005 mW | 9.99 mW | power, at most 90 mW |
| fit_band, fit_vtune_v, lock_vtune_v | 11, 0.934 V, 0.949 V | band 11 | |
| ngspice_cpu_minutes, bench_wall_minutes | 48.30, 25.45 | 38.3 to 44.1 CPU minutes a corner inside CI | |

Bench settle at tt (`signoff sim signoff/nicfracn.toml settle --corner tt -j 2`, commit 28a4f41, schematics, with
the monitor as its gate load) gave freq_error_ppm 0.810 ppm (row settle, at most 1 ppm, 0.514 ppm in the README) and
dummy_offset_mean_mv -0.436 mV (row dummy_offset, within 5 mV, -0.43 mV in the README), in 15.75 minutes alone and
21.13 ngspice CPU minutes (19.3 to 20.8 a corner inside the README's CI run).

The power row gains the monitor's 18 uW. In that run the model's filter fit did not yet carry the monitor's 36 fF
on vtune, which is about 5 % of the capacitance on that node. The filter fit now takes the monitor's gates on vtune
(`filter_deck` in `benches/model_fit.py`), and the whole CI run of commit 5bb9d69 gave agreement 3.18, 3.08 and
2.48 % at tt, ss_hot and ff_cold (4.61, 5.48 and 3.62 % in the run of a89b7df). That run's loop bench took 72 to 81
ngspice CPU minutes a corner, against 38 to 44 in the run of a89b7df.

## Model parameters

`fit_monitor` in `benches/model_fit.py` runs the bench's own deck and measurement among the block fits at the
corner. `monitor_low_v` and `monitor_high_v` are the centres of the rising and falling thresholds, since the model
has one threshold an edge, and `monitor_delay` is the slowest of the four delays. A netlist with no `vtune_monitor`
fails the fit, and bench model with it.

Bench model at tt (`signoff sim signoff/nicfracn.toml model --corner tt -j 2`, commit 13f185d, schematics) wrote
monitor_low_v = 0.4504 V, monitor_high_v = 1.3504 V and monitor_delay = 116.2 ns into its parameters file, and
the monitor fit took 42 s of the bench's 15.6 minutes. Its rows read lock_time 31.7 us (at N = 24.25),
phase_margin 65.86 deg (at 24.55) and loop_bandwidth 1.014 MHz, all met, and frac_spur printed no value, as it
stands pending until the prescaler's layout exists. The logic in that run does not read the monitor bits yet.
