# Random jitter estimate

Bench noise (`benches/noise.py`) gives the random jitter of `clk_out` integrated from 10 kHz to 50 MHz at
N = 24.46. ngspice has no periodic noise analysis and its devices are silent in a transient, so the figure is an
estimate. It combines the oscillator's impulse sensitivity, measured with small charge kicks in a transient, with
the device noise that `.noise` gives at the operating points, and carries every source to the output through the
loop's transfer functions. The jitter of a noiseless transient is never taken as random jitter.

You run it with

    signoff sim signoff/nicfracn.toml noise --corner tt -j 2

It takes about 8 minutes at tt on two ngspice processes. The rows jitter (at most 1.5 ps) and jitter_stretch
(1.2 ps, printed only) judge `noise.jitter_rms_ps` at tt. The bench runs at every corner of the configuration and
says so in its log at the corners that no row reads.

## Lock point and loop

The bench fits the oscillator loaded as in the loop deck with `benches/oscillator_fit.py`, which gives the band,
the tuning voltage for 2.446 GHz and the oscillator gain there. At that tuning voltage it fits the pump's up,
down and offset currents and its reset overlap, and the filter's R1, C1, C2, R3 and C3, with
`benches/model_fit.py`. The pump code is the sequencer's (4 below band 30, 5 above). `benches/loop_linear.py`
builds the open-loop gain G from these figures, with the detector's half-period delay. The jitter transfer
H = G / (1 + G) carries the reference side (pump, divider clock, retimer and detector) to the output, and 1 - H
carries the oscillator and the filter. The output buffer is outside the loop.

## Oscillator

Two transients of the loaded oscillator deck run at the fit's estimate of the lock point, one with kicks and one
without, beside the fit's last three runs. The kicked run
puts 20 pulses of 30 fC into `tank_p` and then 10 pulses of 100 fC into the tail node, 20 ps wide and 14
oscillator periods apart, each a little later in the cycle than the one before. The difference between the two
runs' rising zero crossings of the differential tank voltage settles between kicks. Each kick's phase step is that
difference after the kick less the difference before it, read from 2.5 ns after the kick. The reference run
removes the divider's own disturbances of the tank, which are periodic and larger than a kick's step. The phase
step per unit charge at each kick's phase in the cycle is the impulse sensitivity h (rad/pC). The sensitivity of
`tank_n` is that of `tank_p` half a cycle later.

`.noise` gives each source's current density at the bias points of the cycle:

| Source | Deck | Sensitivity |
|---|---|---|
| NMOS pair (MN1, MN2) | MN1 at 8 bias points of a settled cycle, terminals held at the tank and tail voltages of the reference run, drain current sensed | h of `tank_p`, twice for MN2 |
| PMOS pair (MP1, MP2) | MP1 in the same way | h of `tank_p` less h of the tail, twice |
| Tail device (MPT) | MPT with its diode, R1, C1 and the bias cell, the tail held at its mean voltage | h of the tail |
| Tail mirror and bias | the same deck, every device but MPT | h of the tail |
| Coil, varactor, bank, oscillator buffer | the passive tank at the oscillation's common mode, as a current density across the tank at the carrier | h of `tank_p` less h of `tank_n` |

White noise folds in from every harmonic of the cycle, so its phase noise is the mean over the cycle of h² times
the density, over (2πf)². Flicker and any other slow excess over the white level passes only through the mean of
h times its amplitude, squared. This is the impulse sensitivity function treatment of Hajimiri and Lee, with h in
rad per coulomb, so that no charge swing has to be assumed.

## Other sources

| Source | Deck | To the output |
|---|---|---|
| Pump, its bias and the amplifier | pump on the bias cell with cp_amp, the output held at vtune, in three states (offset current alone, UP on, UP and DN on) | each state's extra noise gated by its share of the reference cycle in lock, white by the share and slow noise by its square, then times (T / Icp)² and \|H\|² |
| Filter resistors | the filter as the filter fit loads it, the pump output open, noise at vtune | times (Kvco / (f0 2πf))² and \|1 - H\|² |
| Divider clock | the oscillator buffer's `ck_div` branch with the prescaler's and retimer's clock gates as its load | edge timing, \|H\|² |
| Retimer and detector | the retimer's output stages (`s` to `div_clk`) and the detector's output stages (`qdnn` to `dn`, `qupn` to `up`) | edge timing, \|H\|² |
| Output buffer | the oscillator buffer's `ck_out` branch and `out_buffer` into 100 fF and a kit clkbuf_4 | edge timing, directly |

The prescaler and counters do not reach the detector, because the retimer's last flop is clocked by the oscillator
and only its own clock path times the `div_clk` edge.

The logic edge paths use an equivalent of output noise over slew. In each deck one node is forced by a source that
a DC search sets to the level that puts the path's output at half the supply, and `.noise` refers the path's noise
to that node. An edge samples the white floor of that density over the bandwidth of its own rise (slew over twice
the swing), which gives independent edges at the edge rate. Slow noise moves every edge alike and passes as
density over slew squared. The slews and swings are those of the reference run (`in_a`, `in_b`, the retimer's `s`).
The detector's internal nodes do not switch in that run, so they take the slew of `div_clk`.

The reference is taken as noiseless. The modulator's quantisation error is deterministic: its divider timing error
over whole sequence periods goes through H and is printed beside the random jitter (`quantisation_jitter_ps`), and
it is never added to it.

## Figures

| Figure | Meaning |
|---|---|
| jitter_rms_ps | Random jitter from 10 kHz to 50 MHz, estimate |
| SOURCE_jitter_ps, share_SOURCE_pct | Each source's jitter and share of the variance: oscillator, pump, filter, divider, retimer_pfd, output_buffer |
| quantisation_jitter_ps | The modulator's quantisation error through the loop over the same band, not random |
| isf_tank_dc_rad_per_pc, isf_tank_rms_rad_per_pc | Mean and rms of the sensitivity of `tank_p` over the cycle |
| isf_tail_dc_rad_per_pc, isf_tail_rms_rad_per_pc | The same for the tail node |
| oscillator_free_running_1mhz_dbc | The oscillator's phase noise at 1 MHz with the loop open |
| phase_noise_1mhz_dbc | The output's phase noise at 1 MHz |
| kvco_mhz_per_v, icp_ua, lock_band, lock_vtune_v, bandwidth_mhz | The loop that the estimate uses |

The log also gives each part's jitter (the two pairs, the tail device, its mirror and bias, each tank loss, each
filter resistor, each edge path) and every kick's phase and sensitivity. The run's folder holds
`noise_by_source.csv` (phase noise by source and the free-running oscillator, rad²/Hz) and `noise_parts.csv`
(timing density of each part, s²/Hz).

## Results

In the whole CI run of commit 7fa4435, where the prescaler is its extracted layout and every other cell its
schematic, the bench gave 15.76 ps at tt (oscillator 15.73 ps, 99.69 % of the variance, pump 0.87 ps, quantisation
apart 0.29 ps) in 7.8 minutes, with the oscillator locked in band 11 at 0.9358 V with 40.51 MHz/V.

The figures below come from `signoff sim signoff/nicfracn.toml noise --corner tt -j 2` at commit 096c13a, on the
schematic netlists of every cell, the prescaler's included. They are an estimate from the schematic. The run took 485 s. The oscillator locked in band 11 at 0.9356 V with 40.91 MHz/V, the pump gave
280.7 uA at code 4, and the loop's bandwidth was 1.023 MHz with a margin of 65.7 deg.
The same command at commit 047f674, whose bench differs only by two unused variables, gave the same figures in
468 s.

| Source | Jitter | Share of the variance |
|---|---|---|
| Oscillator | 15.624 ps | 99.68 % |
| Pump, its bias and the amplifier | 0.877 ps | 0.31 % |
| Filter resistors | 0.099 ps | below 0.01 % |
| Output buffer | 0.013 ps | below 0.01 % |
| Retimer and detector | 0.009 ps | below 0.01 % |
| Divider clock | 0.009 ps | below 0.01 % |
| Random jitter, estimate (jitter_rms_ps) | 15.649 ps | |
| Modulator quantisation, apart (quantisation_jitter_ps) | 0.297 ps | |

Inside the oscillator, the tail's mirror and bias give 15.622 ps, the tail device itself 0.200 ps, the NMOS pair
0.143 ps, the PMOS pair 0.059 ps and the coil 0.058 ps. The other tank losses give less than 0.015 ps each. The
sensitivity of `tank_p` has a mean of -0.203 rad/pC and an rms of 0.323 rad/pC over the cycle, and that of the
tail node -0.408 and 0.412 rad/pC. The oscillator's phase noise with the loop open is -82.8 dBc/Hz at 1 MHz, and
the output's is -81.5 dBc/Hz.

The same command at the other corners, on the same commit and netlists, gives the figures below. No row reads
them, although `signoff sim` prints the row's limit beside them.

| Corner | Band | Kvco | Icp | Bandwidth | Tail sensitivity, mean | Oscillator | Pump | Random jitter | Quantisation | Run time |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 11 | 40.91 MHz/V | 280.7 uA | 1.023 MHz | -0.408 rad/pC | 15.62 ps | 0.88 ps | 15.65 ps | 0.30 ps | 485 s |
| ss_hot | 5 | 43.25 MHz/V | 234.6 uA | 1.110 MHz | -0.337 rad/pC | 11.99 ps | 1.09 ps | 12.04 ps | 0.24 ps | 478 s |
| ff_cold | 16 | 42.81 MHz/V | 337.4 uA | 1.074 MHz | -0.440 rad/pC | 17.52 ps | 0.77 ps | 17.53 ps | 0.41 ps | 547 s |

![Phase noise by source](noise_by_source.png)

`doc/noise_by_source.png` is generated by `python3 scripts/noise_plot.py --run FOLDER --label TEXT` from the
`noise_by_source.csv` and log of that run, with ImageMagick, since the project imports no plotting package.

### Why the estimate misses 1.5 ps

The row jitter is missed by a factor of ten. Nearly all of the jitter comes from the current noise of the bias
cell's `ib_vco` branch (its NMOS `xmn1`, `xmn3` and `xmn2` lead), which the tail mirror multiplies by 140 and
R1 and C1 of `vco_core` filter only above 8 MHz. The tail current moves the frequency strongly: the tail node's
sensitivity of -0.41 rad/pC is a pushing of -65 MHz/mA. Flicker sets the bias noise from 10 kHz to 1 MHz, where the
loop leaves much of the oscillator's noise at the output (10 kHz to 100 kHz give 5.5 ps, 100 kHz to 1 MHz 13.7 ps,
1 to 10 MHz 5.2 ps).

The table gives the estimated effect of changes to `vco_core` and the bias cell. Each was computed outside the bench
from this run's `noise_parts.csv` and its tail deck: the mirror and bias part is scaled by the ratio of the new
and present single-pole responses of the tail gate, R1's own share of it by the ratio of the resistors, and the
bias cell's flicker share by the inverse of its gate area. The cells were not changed, so these are proposals.

| Change | Tail mirror and bias | Random jitter | With `.noise` on a changed netlist copy |
|---|---|---|---|
| None (this run) | 15.62 ps | 15.65 ps | |
| Bias cell devices on the `ib_vco` branch with 16 times the gate area | 9.22 ps | 9.27 ps | |
| R1 250 kohm, C1 32 pF (tail gate corner 20 kHz) | 2.43 ps | 2.60 ps | 2.32 ps, 2.50 ps |
| Both of the above | 1.21 ps | 1.52 ps | |
| R1 1 Mohm, C1 32 pF (corner 5 kHz) | 0.80 ps | 1.22 ps | 0.77 ps, 1.20 ps |
| R1 1 Mohm, C1 32 pF and the larger bias devices | 0.50 ps | 1.05 ps | |
| R1 1 Mohm, C1 64 pF (corner 2.5 kHz) and the larger bias devices | 0.25 ps | 0.95 ps | |

The last column checks two of the filter changes. A copy of the run's cell netlist, outside the repository, had
`vco_core`'s R1 lengthened from 50 to 500 or 2000 um and C1 widened from 20 to 126.5 um square. The bench's fits
and noise decks were run again on it, with this run's kick runs, since the tail gate's filter does not act on
the tank within a kick's settling time.

A tail gate corner of a few kilohertz has a time constant of tens of microseconds, against the 3 us that the
lock-time budget gives the bias and the oscillator. It therefore needs a switch that shorts R1 while the oscillator
starts, opened by the sequencer once the tail has settled. A lower pushing, from a tank whose capacitance depends
less on the tail current, would act on every tail noise source at once. After the tail, the pump is the largest
source (0.88 ps), mostly the flicker of the bias cell and of the pump's reference mirror (`XMN_ref`), which
reaches the filter while UP is on.

| Version of the estimate | Bench | Figure | Run |
|---|---|---|---|
| Kicks 8 periods apart, read 1.2 ns after each kick, each set of kicks read on its own | first version, not committed | 16.47 ps, with one tank kick at -7.7 rad/pC, because the last tank kick's window ran over the tail kicks | its simulations at tt, read again by hand with the work tree before 096c13a |
| Kicks 14 periods apart, read 2.5 ns after each kick, all kicks read together | 096c13a | 15.65 ps | `signoff sim ... noise --corner tt -j 2` |
| R1 1 Mohm and C1 32 pF in a netlist copy, fits and noise decks again on the kick runs above | 096c13a | 1.20 ps | by hand at tt, outside the repository |
| R1 250 kohm and C1 32 pF in the same way | 096c13a | 2.50 ps | by hand at tt, outside the repository |

The cells themselves were not changed, so the row stays missed on the design as drawn.

## Limitations

Each core device's noise is taken at frozen bias points, so the noise of a device that switches within the cycle
is sampled at 8 points only. The tank losses are taken at the common mode without the swing. A kick's step is read
from 2.5 ns to about 5.7 ns after it. The tail's effect still grows slowly after that, so the tail's sensitivity is
slightly low. A check outside the bench on the same deck, with 50 uA of DC into the tail node, moved the frequency
by -3.26 MHz at band 11, 0.9356 V, which is -0.41 rad/pC as a sensitivity, against the bench's -0.408 rad/pC mean
over the cycle. The edge paths are an equivalent and not a transient noise simulation, and the reference, its
buffer and the supply are taken as noiseless.
