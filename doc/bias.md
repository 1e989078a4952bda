# Bias reference and output buffer

## Bias reference

The bias cell (`cells/bias.sch`) is a beta multiplier with a second reference for the charge pump. MN1 is a unit NMOS in diode connection and MN2 is four units with R1 in its source. The PMOS pair MP1 and MP2 forces equal currents in the two branches, so the current settles where the gate-source difference of MN1 and MN2 equals the drop across R1. The units run in moderate inversion, which makes the current close to n·VT·ln 4 / R1. R1 is a `sky130_fd_pr__res_high_po_0p69` of L = 5.8 um, the loop filter's type, which is 3.26 kohm at tt. This current is proportional to absolute temperature over R1, and it feeds the oscillator tail and the pump amplifier.

The loop gain follows Icp times R1, so the pump needs a current whose product with R1 does not move with temperature or corner. Its reference `ib_cp` is the sum of two parts, and the lock window's ramp current `ib_win` is built the same way:

- The gate-source voltage of MV1 over R2. MF, a copy of MP2, feeds MV1 the beta multiplier's current, and the follower MV2 holds MV1's gate voltage across R2. MV1 is an lvt device of W/L = 40 in weak inversion, so its gate voltage (about 0.5 V) falls with temperature at about the rate at which R1 rises. The current through R2 leaves MV2's drain through the lvt mirror MV3 and MV4 into the diode MV5, and MN6 copies it to the output (about 18 uA at tt).
- A small copy of MN1 (MN4, about 2.2 uA at tt), proportional to absolute temperature over R1, which cancels what is left of the temperature slope.

R2 is nine units of R1's own geometry in series. With one long resistor of the same value, the contact resistance (16 % of R1 but 2 % of the long resistor) made Icp times R1 about 4.5 % lower with high resistors than with low ones. MCX (about 2 pF) on MV1's drain sets the dominant pole of the follower loop, which rings without it.

Each sink output is an NMOS copy whose drain sinks the reference current from its consumer, and the consumer takes the current in a PMOS diode to vdd. The lock window's output `ib_win` is the exception, because the window's ramp needs an NMOS sink. MPW, a copy of MV3, and MP3, a small copy of MP2, source its two parts into an NMOS diode in the window.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V supply, ground |
| en | in | 1 runs the reference, 0 turns every output off |
| ib_vco | out | 20 uA sink for the oscillator tail, proportional to absolute temperature over R1 |
| ib_cp | out | 20.3 uA sink at tt for the charge pump, whose product with R1 is held flat |
| ib_amp | out | 20 uA sink for the pump amplifier, proportional to absolute temperature over R1 |
| ib_win | out | 21.0 uA source at tt for the lock window's ramp, built like ib_cp |

The cell contains 30 transistors and 10 resistors. The decoupling device MC1 (about 0.7 pF) on nbias damps the kicks that the consumers' switching couples back through the output drains.

### Enable and start-up

An inverter makes en_b. While en is low, MD1 holds nbias at vss and MD2 holds pbias at vdd, so the loop and every output carry no current. MD3, MD4 and MD5 hold the pump reference off in the same way. The disabled cell draws under 18 nW at ss_hot, and each output leaks under 3.6 nA. The lvt devices leak more at ff and 125 C, where the disabled cell draws 362 nW and `ib_win` leaks 99 nA into the window, which does nothing while the pump is off.

The start-up leg is static. MS1 is a weak pull-up on the kick node, enabled by en_b. While nbias is low, MS2 is off, kick rises and MS3 pulls pbias down, which turns on MP1 and charges nbias. Once nbias reaches its running level, MS2 holds kick near 10 mV and MS3 is off. Because the leg senses nbias rather than the supply edge, it starts the loop after a supply ramp and after en rises on a steady supply alike. The pump reference needs no start-up of its own, because MF feeds it as soon as the beta multiplier runs.

Note that MS3 pulls pbias to vss. With its source on nbias, MS3 would short the two bias nodes together, and at ss, 1.71 V and -40 C the shorted stack of a PMOS and an NMOS diode stalls at 0.3 uA with the start-up still on.

### Consumers

The bench loads each sink with a pfet_01v8 diode of W = 10 um, L = 1 um, which leaves 0.56 V on the output drain at tt, and `ib_win` with an nfet_01v8 diode of the same size, as the window has. A 2/1 diode leaves only 0.29 V at tt (0.25 V at ss_hot), and the current drops by 3 % (operating point runs of the schematic with the kit's tt and ss models). You should size the consumer's diode to keep at least 0.3 V across the sink. The pump's reference diode is four PMOS units of 6/2, which leaves `ib_cp` about 0.4 V at ss, 1.71 V and -40 C.

### Pump current

Bench bias runs the cell into the charge pump as `spice/pll.spice` wires it, at code 3'b100 with the pump output and dummy node held at half the supply. UP is on for the first 3 us and DN after that, and each current is averaged over the last 0.5 us of its half. The same run measures a twin of R1 at the corner. The figures below come from that bench on the schematics, at the three corners by `signoff sim` and at the crossings by `make crossings`.

| Corner | Transistors, resistors, supply, temperature | ib_cp | UP | DN | R1 | Icp times R1 | Against tt |
|---|---|---|---|---|---|---|---|
| tt | tt, typical, 1.8 V, 27 C | 20.27 uA | 302.4 uA | 304.0 uA | 3.257 kohm | 0.988 V | 1.000 |
| ss_hot | ss, high, 1.71 V, 125 C | 16.86 uA | 252.1 uA | 253.0 uA | 3.842 kohm | 0.970 V | 0.982 |
| ff_cold | ff, low, 1.89 V, -40 C | 24.57 uA | 366.1 uA | 368.5 uA | 2.759 kohm | 1.014 V | 1.026 |
| ss_cold | ss, high, 1.71 V, -40 C | 18.23 uA | 269.5 uA | 272.1 uA | 3.555 kohm | 0.963 V | 0.975 |
| ff_hot | ff, low, 1.71 V, 125 C | 21.77 uA | 325.3 uA | 326.9 uA | 2.981 kohm | 0.972 V | 0.984 |
| ss_low | ss, low, 1.71 V, 125 C | 23.10 uA | 344.4 uA | 346.1 uA | 2.890 kohm | 0.998 V | 1.010 |
| ff_high | ff, high, 1.89 V, -40 C | 18.29 uA | 272.6 uA | 274.8 uA | 3.668 kohm | 1.004 V | 1.016 |

The pump gives 302 uA at tt, within 1 % of 75 uA times the code. At the other corners the current follows 1/R1 by design, and Icp times R1 stays within 2.6 % of its tt value over every corner and crossing. With the beta multiplier's current it ran from 0.77 to 1.34 times its tt value over -40 to 125 C.

Note that bench model's pump fit reads 266 uA at tt, against the 302 uA here. That fit averages each current over a 2.5 ns pulse into the loop filter, while the pump output moves by about 0.25 V, and it reads 262 uA when an ideal 20 uA source replaces the bias cell (`pump_deck` of `benches/model_fit.py`, run on its own at tt on the present schematics). The difference from the settled current therefore comes from the pump's switching and the charge that its output node takes, not from the bias cell. The same fit gives UP 1.4 % below DN at ss_hot (222 and 225 uA).

### Outputs over corners

The outputs ib_vco and ib_amp follow absolute temperature over R1. The hot corner's high resistor and the cold corner's low resistor cancel, so the three signoff corners stay within 20 +- 0.8 uA. The crossings do not pair them, and the current runs from 13.9 to 29.8 uA. ib_cp and ib_win follow 1/R1 instead. The figures are the bench's final values on the schematics (`signoff sim` at the corners, `make crossings` at the crossings).

| Corner | ib_vco, ib_amp | ib_cp | ib_win | Start |
|---|---|---|---|---|
| tt | 19.80 uA | 20.27 uA | 20.98 uA | 0.81 us |
| ss_hot | 20.63 uA | 16.86 uA | 17.31 uA | 0.80 us |
| ff_cold | 20.24 uA | 24.57 uA | 25.46 uA | 0.81 us |
| ss_cold | 13.90 uA | 18.23 uA | 19.67 uA | 0.89 us |
| ff_hot | 28.52 uA | 21.77 uA | 22.05 uA | 0.83 us |
| ss_low | 29.80 uA | 23.10 uA | 23.89 uA | 0.84 us |
| ff_high | 14.14 uA | 18.29 uA | 18.85 uA | 0.81 us |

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

A third run feeds the charge pump from the cell (see Pump current), and a fourth drives out_buffer with a 2.46 GHz clock with 30 ps edges through 100 ohm and measures the tenth cycle. The whole bench takes about 5 s at each corner.

Results of `signoff sim` on the schematic:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| start_ramp_us | 0.812 | 0.805 | 0.811 |
| start_enable_us | 0.051 | 0.063 | 0.043 |
| start_us | 0.812 | 0.805 | 0.811 |
| ib_vco_ua, ib_amp_ua | 19.80 | 20.63 | 20.24 |
| ib_cp_ua | 20.27 | 16.86 | 24.57 |
| ib_win_ua | 20.98 | 17.31 | 25.46 |
| pump_up_ua, pump_down_ua | 302.4, 304.0 | 252.1, 253.0 | 366.1, 368.5 |
| r1_kohm | 3.257 | 3.842 | 2.759 |
| icp_r1_v | 0.988 | 0.970 | 1.014 |
| power_mw (bias and its four loads) | 0.320 | 0.286 | 0.374 |
| power_off_nw | 0.41 | 17.8 | 0.09 |
| output_off_na | 0.086 | 3.59 | 0.008 |
| buffer_duty_pct | 50.7 | 49.4 | 51.0 |
| buffer_delay_ps | 183 | 229 | 146 |
| buffer_rise_ps, buffer_fall_ps (20 to 80 %) | 56, 43 | 65, 55 | 48, 32 |
| buffer_power_mw | 1.53 | 1.38 | 1.67 |

The start time after a ramp is set by the supply itself, because each sink needs the consumer's diode voltage plus its own saturation voltage before it can carry the full current.

The start-up and averaging measurements are in `benches/bias_measure.py`, with their tests in `tests/test_bias_measure.py`.

## Planted fault

`tests/faults/bias_startup_gate.patch` connects the gate of the start-up pull-up MS1 to en instead of en_b. The loop then never leaves its zero-current state, and the pump reference, which the loop feeds, stays off with it. Both runs print 8 us, so row bias_start fails. With the pump reference in the cell, this was run at tt on a copy with the patch applied (`signoff sim`, schematic), and every output read 0 uA.
