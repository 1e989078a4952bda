# Corner crossings

The three signoff corners pair slow transistors with a hot die, a low supply and high passives, and fast
transistors with a cold die, a high supply and low passives. The specification's ranges also allow the other
pairings, and each block's shortest bench is run once at four of them before the corners count as closed.

| Crossing | Transistors | Resistors and capacitors | Supply | Temperature |
|---|---|---|---|---|
| ss_cold | ss | high | 1.71 V | -40 C |
| ff_hot | ff | low | 1.71 V | 125 C |
| ss_low | ss | low | 1.71 V | 125 C |
| ff_high | ff | high | 1.89 V | -40 C |

## Running

You run every crossing with

```
make crossings
```

which builds the netlists and the modulator libraries, then calls `scripts/crossings.py`. For each crossing the
script writes a model header in `build/crossings/CROSSING/BENCH/` in the form that signoff writes for its own
corners: the kit's continuous parameter and model files for the transistor and passive corners, the transistor
corner's own files, the passive corner's resistor and capacitor files, the temperature, `vdd` and the includes of
`[spice]` in `signoff/nicfracn.toml`. It gathers the bench's cells from `build/cells/` into one netlist, as signoff
does, and runs the bench's command with the same `SIGNOFF_*` variables. Benches bias, monitor, pump, vco and model run in
that order, one at a time. Bench model runs two ngspice processes of its own, so the run never uses more than two.
Each bench keeps the time-out of its `minutes` in the configuration, and a bench that passes it is stopped
together with every process that it started.

Arguments narrow the run to some crossings or benches, for example `python3 scripts/crossings.py pump ss_low`.
The figures, status and wall time of every run go to `build/crossings/results.json`, where a narrower run replaces
only its own entries, and each bench's output to `command.log` in its folder. The script exits non-zero if any
bench failed. The crossings are not part of CI.

## Results

Every figure below comes from the schematics, one run of each bench at each crossing by `make crossings` (or the
script with arguments, for the reruns named below), with wall times on the shared eight-core machine. The row
columns hold each figure to the limit of its row at the signoff corners. The crossings are not signoff corners, so
these are checks and not rows.

### Bench bias

| Figure | ss_cold | ff_hot | ss_low | ff_high | Limit |
|---|---|---|---|---|---|
| start_us | 0.892 | 0.826 | 0.844 | 0.812 | bias_start, at most 2 us |
| pump_up_ua, pump_down_ua | 269.5, 272.1 | 325.3, 326.9 | 344.4, 346.1 | 272.6, 274.8 | |
| icp_r1_v | 0.963 | 0.972 | 0.998 | 1.004 | 0.988 V at tt |
| ib_win_ua | 19.67 | 22.05 | 23.89 | 18.85 | |
| power_off_nw, output_off_na | 0.06, 0.004 | 362, 98.6 | 17.8, 3.59 | 0.09, 0.008 | |
| Wall time | 3.7 s | 4.1 s | 3.9 s | 4.5 s | |

Each run met bias_start. Icp times R1 stays within 2.6 % of its tt value (doc/bias.md, Pump current). When the
cell is disabled at ff_hot, its lvt mirror leaks 99 nA into the window's diode, which is harmless while the pump is
off. The figures are from the rerun after the window's ramp current moved to the pump's reference. The first run,
with the earlier window current, gave the same start times and pump currents.

### Bench monitor

These come from `python3 scripts/crossings.py monitor`, run on the work tree after commit a098657 with changes to
comments and documents only.

| Figure | ss_cold | ff_hot | ss_low | ff_high | Limit |
|---|---|---|---|---|---|
| low_rising_v, low_falling_v | 0.4355, 0.4192 | 0.4366, 0.4196 | 0.4363, 0.4200 | 0.4813, 0.4618 | |
| high_rising_v, high_falling_v | 1.2902, 1.2753 | 1.2911, 1.2747 | 1.2909, 1.2750 | 1.4263, 1.4093 | |
| low_edge_error_pct, high_edge_error_pct | 0.486, 0.449 | 0.532, 0.500 | 0.515, 0.491 | 0.569, 0.463 | monitor_low_edge and monitor_high_edge, at most 2 % |
| hysteresis_min_mv | 14.85 | 16.30 | 15.86 | 16.91 | monitor_hysteresis, at least 5 mV |
| delay_ns | 145.9 | 106.2 | 99.0 | 123.3 | monitor_delay, at most 300 ns |
| power_uw, off_current_na | 12.44, 1.21 | 23.35, 51.1 | 21.33, 3.21 | 16.98, 1.68 | monitor_power, at most 50 uW |
| level_error_v, extra_edges | 0, 0 | 0, 0 | 0, 0 | 0, 0 | monitor_levels, monitor_edges |
| Wall time | 0.9 min | 0.7 min | 0.7 min | 0.8 min | |

Every run met the limits of the monitor's rows. The disabled cell draws 51 nA at ff_hot, where the bias cell's lvt
mirror leaks into the window's diode and the monitor's copies of it.

### Bench pump

| Figure | ss_cold | ff_hot | ss_low | ff_high | Limit |
|---|---|---|---|---|---|
| ref_spur_dbc | -69.88 | -65.11 | -61.43 | -69.95 | ref_spur, at most -45 dBc |
| static_error_ps (nominal devices) | 14.58 | 23.86 | 23.58 | 26.91 | static_phase_error, at most 50 ps |
| up_current_ua, down_current_ua | 294.6, 297.1 | 298.6, 299.4 | 298.2, 298.7 | 297.9, 299.5 | |
| reset_overlap_ns | 0.740 | 0.573 | 0.777 | 0.434 | |
| window_lead_ns | 3.164 | 2.500 | 2.422 | 3.418 | at least lock_lead |
| lock_lead_ns | 2.088 | 2.104 | 2.088 | 2.104 | |
| window_delay_ns | 4.101 | 3.231 | 3.401 | 3.965 | 4 ns at ss_hot only |
| Wall time | 6.2 min | 5.6 min | 6.4 min | 5.7 min | |

Every run met ref_spur and the static error of its nominal devices. The mismatch samples of static_phase_error
were not run at the crossings. The pump bench feeds the pump from an ideal 20 uA sink, so its currents do not show
the bias cell. The window figures belong to the window of doc/window.md. The first run, with the beta multiplier's
current on a MIM ramp capacitor, failed at ss_cold and ff_high, where pulses of 6 ns and 5 ns read in window, and
read only 1.70 ns of lead at ff_hot and 1.48 ns at ss_low. That window is the reason for the present one.

### Bench vco

| Figure | ss_cold | ff_hot | ss_low | ff_high | Limit |
|---|---|---|---|---|---|
| overlap_min_pct | 28.3 | 51.8 | 52.0 | 37.4 | band_overlap, at least 20 % |
| f_low_ghz | 2.125 | 2.290 | 2.337 | 2.105 | band_low, at most 2.34 GHz |
| f_high_ghz | 2.615 | 2.717 | 2.776 | 2.587 | band_high, at least 2.46 GHz |
| divide_errors | 0 | 0 | 0 | 0 | divider_top, 0 |
| counter_errors, counter_clear_bits | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0 |
| kvco_loaded_low, centre, high (MHz/V) | | | | 21.1, 45.0, 36.0 | |
| gm_rp | 5.18 | 2.78 | 2.73 | 6.67 | |
| Wall time | 6.8 min | 5.5 min | 6.2 min | 7.6 min | |

Every row was met at every crossing. At ss_low the lowest band reaches 2.337 GHz, only 3 MHz inside the limit.
The ff_high column is from a rerun (`python3 scripts/crossings.py vco ff_high`) after the bank switches were
lengthened. In the first run, before that change, the loaded-gain deck (`gain.sp`) ran past the bench's
20-minute time-out there and the divider and counter figures were missing.

### Bench model

| Figure | ss_cold | ff_hot | ss_low | ff_high | Limit |
|---|---|---|---|---|---|
| lock_time_us | 34.18 | 32.76 | 31.51 | 32.52 | lock_time, at most 40 us |
| phase_margin_deg | 71.43 | 66.78 | 70.15 | 67.75 | phase_margin, at least 55 deg |
| bandwidth_mhz | 0.530 | 1.005 | 0.855 | 1.047 | 0.8 to 1.25 MHz at tt |
| frac_spur_dbc (wire estimate of the coupling) | -62.63 | -55.74 | -55.48 | -58.49 | frac_spur, at most -40 dBc |
| lock_band, lock_vtune_v | 13, 1.073 | 14, 0.950 | 18, 0.787 | 10, 0.931 | |
| lock_centre_distance_v | 0.218 | | | 0.014 | |
| step_residual_pct, linear_residual_pct | 87.0, 87.2 | 76.3, 74.7 | 76.8, 76.7 | 81.6, 80.9 | |
| pump_pulse_min_ns | 0.499 | 0.646 | 0.554 | 0.543 | |
| Wall time | 9.8 min | 13.1 min | 13.1 min | 9.8 min | |

These figures come from the model, fitted to block runs of the schematics at each crossing. The spur uses the wire
estimate of the oscillator-to-divider coupling, since the prescaler is not drawn.

The ss_cold and ff_high columns are from a rerun (`python3 scripts/crossings.py model ss_cold ff_high`) after the
bank switches were lengthened and the divider hold was added at the pump's start, and every model row was met
there. The ff_hot and ss_low columns are from the first run, before both changes. The first run stopped at
ss_cold in the oscillator fit, whose deck in band 4 at 0.855 V saw one divider edge in 27 ns because the operating
point left vtune near 0.25 V, the fault later traced to the bank's minimum-length switches (doc/vco.md, Operating
point). At ff_high the first run was ended after 21 minutes in its first pair of oscillator fits. The bandwidth at
ss_cold (0.530 MHz) is below the 0.8 MHz that loop_bandwidth asks at tt, since slow devices and high passives
lower the oscillator's gain, and loop_bandwidth is a typical row.

## Open items

No bench misses a row at any crossing. The mismatch samples of static_phase_error, and the loop and settle benches,
were not run at the crossings.
