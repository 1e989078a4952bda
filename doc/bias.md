# Bias reference and output buffer

## Bias reference

The bias cell (`cells/bias.sch`) is a beta multiplier. MN1 is a unit NMOS in diode connection and MN2 is four units with R1 in its source. The PMOS pair MP1 and MP2 forces equal currents in the two branches, so the current settles where the gate-source difference of MN1 and MN2 equals the drop across R1. The units run in moderate inversion, which makes the current close to n·VT·ln 4 / R1. R1 is a `sky130_fd_pr__res_high_po_0p69` of L = 5.8 um, the loop filter's type, which is 3.26 kohm at tt.

Each output is a copy of MN1 whose drain sinks the reference current from its consumer. The consumer takes the current in a PMOS diode to vdd. The lock window's output `ib_win` is the exception: MP3, a copy of MP2, sources the current into an NMOS diode in the window, whose ramp needs an NMOS sink.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V supply, ground |
| en | in | 1 runs the reference, 0 turns every output off |
| ib_vco | out | 20 uA sink for the oscillator tail |
| ib_cp | out | 20 uA sink for the charge pump |
| ib_amp | out | 20 uA sink for the pump amplifier |
| ib_win | out | 20 uA source for the lock window's ramp |

The cell contains 18 transistors and one resistor. The decoupling device MC1 (about 0.7 pF) on nbias damps the kicks that the consumers' switching couples back through the output drains.

### Enable and start-up

An inverter makes en_b. While en is low, MD1 holds nbias at vss and MD2 holds pbias at vdd, so the loop and every output carry no current. The disabled cell draws under 3 nW, and each output leaks under 0.2 nA at ss_hot.

The start-up leg is static. MS1 is a weak pull-up on the kick node, enabled by en_b. While nbias is low, MS2 is off, kick rises and MS3 pulls pbias down, which turns on MP1 and charges nbias. Once nbias reaches its running level, MS2 holds kick near 10 mV and MS3 is off. Because the leg senses nbias rather than the supply edge, it starts the loop after a supply ramp and after en rises on a steady supply alike.

Note that MS3 pulls pbias to vss. With its source on nbias, MS3 would short the two bias nodes together, and at ss, 1.71 V and -40 C the shorted stack of a PMOS and an NMOS diode stalls at 0.3 uA with the start-up still on.

### Consumers

The bench loads each sink with a pfet_01v8 diode of W = 10 um, L = 1 um, which leaves 0.56 V on the output drain at tt, and `ib_win` with an nfet_01v8 diode of the same size, as the window has. A 2/1 diode leaves only 0.29 V at tt (0.25 V at ss_hot), and the current drops by 3 % (operating point runs of the schematic with the kit's tt and ss models). You should size the consumer's diode to keep at least 0.3 V across the sink.

### Current over corners

Because the current is nearly proportional to absolute temperature over R1, the hot corner's high resistor and the cold corner's low resistor cancel, and the three signoff corners stay within 20 +- 0.7 uA. At a fixed temperature the current follows 1/R1, so Icp times R1 moves by less than 9 % between resistor corners. It still follows temperature, from 0.77 to 1.34 times its tt value over -40 to 125 C. The rows below come from `benches/bias.py` run outside signoff with hand-made headers for the crossings, and from operating point runs for R1.

| Transistors, resistor, supply, temperature | Output current | R1 | Current times R1 |
|---|---|---|---|
| tt, typical, 1.8 V, 27 C | 19.8 uA | 3.26 kohm | 64.5 mV |
| ss, high, 1.71 V, 125 C | 20.6 uA | 3.84 kohm | 79.3 mV |
| ff, low, 1.89 V, -40 C | 20.2 uA | 2.76 kohm | 55.8 mV |
| ss, high, 1.71 V, -40 C | 13.9 uA | 3.55 kohm | 49.4 mV |
| ss, low, 1.71 V, 125 C | 29.8 uA | 2.89 kohm | 86.1 mV |
| ff, low, 1.71 V, 125 C | 28.5 uA | 2.98 kohm | 85.0 mV |
| ff, high, 1.89 V, -40 C | 14.1 uA | 3.67 kohm | 51.9 mV |

Every one of these runs starts within 0.86 us.

## Output buffer

The output buffer (`cells/out_buffer.sch`) is a chain of four inverters from the oscillator buffer's ck_out to clk_out, which drives 100 fF and a kit clkbuf_4. Each stage is about 2.4 times the one before it. The PMOS to NMOS width ratio of 2.2 keeps the rising and falling delays close, so the duty cycle stays within 1.1 points of 50 %. All devices use L = 0.15 um.

| Stage | NMOS W | PMOS W |
|---|---|---|
| 1 | 0.6 um | 1.3 um |
| 2 | 1.5 um | 3.3 um |
| 3 | 3.6 um | 8 um |
| 4 | 8 um | 18 um |

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V supply, ground |
| in | in | full-swing clock from the oscillator buffer |
| clk_out | out | output clock, same polarity as in |

## Verification

Bench bias is a command bench. Run it from the project root at each corner:

```
make netlists
signoff sim signoff/nicfracn.toml bias --corner tt
```

Each corner makes two start-up runs. In the first, the supply ramps from 0 to vdd in 1 us with en tied to vdd. In the second, the supply is steady, and en rises at 2 us in 100 ps through 1 kohm. The start time is measured from the start of the ramp or the middle of the enable edge, until every output current is within 10 % of its final value and stays there. The final value is the mean over the last 1 us of the 8 us after the event, and the current must hold its band through that last 1 us. An output that ends below 10 uA has not started, and its time is printed as 8 us. The bench prints `start_us`, the slower of the two runs, which row bias_start holds to 2 us. The start-up runs use Gear integration, because trap rings from step to step on the sensed currents once the time steps grow.

A third run drives out_buffer with a 2.46 GHz clock with 30 ps edges through 100 ohm and measures the tenth cycle.

Results of `signoff sim` on the schematic:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| start_ramp_us | 0.81 | 0.80 | 0.81 |
| start_enable_us | 0.050 | 0.056 | 0.041 |
| start_us | 0.81 | 0.80 | 0.81 |
| ib_vco_ua, ib_cp_ua, ib_amp_ua | 19.80 | 20.63 | 20.24 |
| ib_win_ua | 20.03 | 20.80 | 20.51 |
| power_mw (bias and its four loads) | 0.218 | 0.214 | 0.235 |
| power_off_nw | 0.05 | 3.0 | 0.05 |
| output_off_na | 0.003 | 0.20 | 0.002 |
| buffer_duty_pct | 50.7 | 49.4 | 51.0 |
| buffer_delay_ps | 183 | 229 | 146 |
| buffer_rise_ps, buffer_fall_ps (20 to 80 %) | 56, 43 | 65, 55 | 48, 32 |
| buffer_power_mw | 1.53 | 1.38 | 1.67 |

The start time after a ramp is set by the supply itself, because each sink needs the consumer's diode voltage plus its own saturation voltage before it can carry the full current.

The start-up measurement is in `benches/bias_measure.py`, with its tests in `tests/test_bias_measure.py`.

## Planted fault

`tests/faults/bias_startup_gate.patch` connects the gate of the start-up pull-up MS1 to en instead of en_b. The loop then never leaves its zero-current state, and both runs print 8 us at tt, ss_hot and ff_cold, so row bias_start fails.
