Design review
=============

The plan was reviewed twice by reading and hand calculation before any circuit was simulated, a third time
after the first loop closed on transistors, and a fourth time once the loop calibrated itself and locked at every
corner. Each finding below
gives its failing case, its severity, the fix, and the bench, test or run that covers it. Where nothing covers a
finding yet, the table says so, and the part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Counting divider periods for 256 reference cycles gives 9.4 MHz a count against a 16 MHz band step, so the
       search can end a band away and put the lock point outside the tuning window.
     - serious
     - The frequency counter counts the prescaler output, the two last neighbours are compared, cal_fail needs half a
       step plus two counts, and the preset is closed from reset release. The loop filter's preset switches hold both
       the C1 node and the pump output.
     - freq_counter cell (bench vco prints its count against the exact count), ``rtl/band_search.sv``, and bench
       logic's cases with the target 0.5 MHz below a band at the window centre and the window phase swept. The
       preset is exercised in every model run from reset (bench model) and in bench settle.
   * - R2
     - The modulator's own 8 MHz line at 23/50 passes a 1 MHz loop at -44.8 dBc, and worse with fast passives.
     - serious
     - Closed-loop bandwidth of 1 MHz (crossover near 0.7 MHz), C1/C2 about 80 with the third pole at 14 times the
       crossover, and a start value for the third accumulator.
     - ``scripts/choose_seed.py`` picks seed 15 for 23/50 (-55.6 dBc against -49.0 dBc from seed 0, linear loop),
       the SEED register resets to it and the loop's co-simulation uses it. Bench model prints each spur term.
       frac_spur stays pending until the prescaler is drawn.
   * - R3
     - With C1/C2 = 30 the phase margin falls to 49.5 deg at 1.8 times the loop gain with slow passives.
     - serious
     - Filter of R2, bias resistor of the loop filter's poly type, pump code following the band.
     - Bias resistor type: bias schematic. Bench model prints phase_margin_deg, the least over 2.34, 2.40 and
       2.46 GHz in the bands that the search picks, from the fitted figures at each corner.
   * - R4
     - Both pump currents flow for the whole reset path, 0.5 ns at tt and 1.0 ns at ss_hot, so 6 % mismatch gives
       60 ps of static phase error.
     - serious
     - Up and down within 2 % in every mismatch sample, budget at ss_hot, overlap printed.
     - Bench pump: static_phase_error over 10 samples at three output levels, up and down mismatch at each
       level and the reset overlap at each corner. With the sized TSPC detector every sample holds the 2 % bound
       (largest 1.27 %) and reads 15.7 to 39.4 ps.
   * - R5
     - A stopped reference leaves DN set, vtune falls to ground and lock stays asserted.
     - serious
     - Registers on pclk, a reference-activity monitor in the divider domain.
     - ``rtl/divider_domain.sv`` watches a 2-bit Gray count of reference cycles. Bench logic stops the reference
       for 5 us and checks that lock, the preset and the pump drop and that the loop locks again.
   * - R6
     - An 8 % offset moves the mean phase by 800 ps, less than the modulator's swing of 855 ps, so the pump leaves
       its quadrant.
     - moderate
     - Offset current of 12 % of Icp, switched by a mode bit and off in integer mode.
     - charge_pump schematic. The loop bench runs with the offset on at 24.46, the pump bench with it off in
       integer mode. Bench model prints the smallest pump pulse at 24.46 and at 23.41 with M = 65535.
   * - R7
     - Writing NUM before DEN refuses a legal setting, and ratio registers cross domains unsynchronised.
     - moderate
     - Shadow registers, one commit that checks the whole set, transfer by request and acknowledge.
     - ``rtl/registers.sv``. Bench logic writes NUM before DEN and DEN before NUM, and illegal sets, and checks the
       ratio kept and cfg_error set.
   * - R8
     - A lock window of half oscillator periods cannot be built from kit flip-flops.
     - moderate
     - A window cell in the PFD samples UP and DN with a delayed edge, one in-window bit a reference cycle.
     - lock_window cell. Bench pump prints the window delay, the longest reference lead read in window and its
       margin over the lead in lock at each corner. Bench logic checks lock in every case that locks, and loss of
       lock with the reference running in lock_loss_search and lock_loss_acquire (misses after a move of one band),
       slip_drop (the slip check alone) and drift_after_lock (the tuning monitor). reference_stop loses lock
       through ref_lost only.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The search compares a 4/5 prescaler count with 64 N. With the modulator running at 24.46 the prescaler gives
       about 5.78 pulses a divider cycle, so a correct oscillator reads 1480 counts against 1565 and the search picks
       a band near 2.59 GHz.
     - serious
     - The ratio is forced to 24 (S = 0, divide by 4 throughout) for the whole search, and the model's frequency
       counter is clocked by a modelled 4/5 prescaler.
     - ``rtl/divider_domain.sv`` forces the ratio to 24 during the search, and the model's freq_counter_rn counts
       its modelled prescaler. Bench logic checks the ratio in every count window after the modulator has run,
       and the planted fault ``tests/faults/logic_search_ratio.patch`` must fail row logic_bench.
   * - S2
     - A divider edge that leads the reference by 5 ns is reset by the reference edge and both outputs are low when
       the delayed reference samples them, so an oscillator 0.1 % fast reads in-window most of the time.
     - serious
     - UP is sampled by the delayed reference edge and DN by an equally delayed divider edge, both low required.
       The model's window works the same way and a fast, unlocked oscillator is a logic bench case.
     - The lock window cell times the length of every UP and DN pulse from a replica of the reset path, which
       reads the same as sampling each with a delayed edge. Bench pump checks that a 6 ns UP pulse and a 6 ns DN
       pulse both read out of window. Bench logic runs an oscillator 0.1 % fast and checks that lock never
       asserts.
   * - S3
     - At 24.46 the modulator moves the phase error by up to 855 ps, far more than the 75 ps that the loop corrects
       in ten cycles, so subtracting a pre-step mean lets an inverted loop read as a passing correction.
     - serious
     - The loop bench runs the transistor loop twice from the same preset state, with and without the step, and
       takes the residual from the difference of the two runs' phase errors. The modulator's phase, the loop's
       answer to it and any drift left by the preset cancel exactly. The bench also prints each cycle's phase error
       less the modulator's known accumulated phase (the oscillator period times the running sum of the ratio less
       24.46), and the model must use the same difference before agreement is computed.
     - ``tests/test_loop_measure.py`` plants an inverted loop under the 23/50 sequence at every start state that
       hides it from a pre-step mean, and a drifting run that only the difference reads right. Bench loop prints
       the residual from the difference (residual_pct) and from one run less the modulator's phase
       (residual_less_modulator_pct). In ``make loop-behavioural`` (behavioural blocks, tt) the two read 84.8 % and
       33.7 %, so the single-run figure is not used for the row.
   * - S4
     - The sequencer enables the bias on a steady supply, but the bias bench only ramped the supply, so a start-up
       leg kicked only by the ramp could pass and then leave the PLL without current.
     - serious
     - The bias bench also steps the enable on a steady supply and prints the slower start as bias.start_us.
     - Bench bias at every corner (start_ramp_us, start_enable_us).

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A model fitted at mid-window sees 45 MHz/V where the loaded oscillator locks at about 63 MHz/V, so it leaves
       75 % of the step against the transistors' 68 % and agreement reads 27 %.
     - serious
     - f(vtune) fitted at five or more voltages around the lock point from the oscillator loaded and biased as in
       the loop deck, and a linear loop with the fitted figures checked against the transistor residual.
     - ``benches/oscillator_fit.py`` (the loop deck's own pll with the pump off, every point inside the window).
       Bench loop runs the model on the same step from the same fits and prints the transistor, model and linear
       residuals and agreement_pct. The pump is fitted from net charge per cycle, the bench starts at the balance
       point of the offset current, and the varactor gates' bias settles within a few ns, so the linear loop came
       within 1.7 points of the transistors at tt (doc/loop.md, doc/vco.md).
   * - T2
     - The window cell and the counter would push the loop deck to 720 to 900 devices and 26 to 33 minutes a
       corner.
     - serious
     - A 37-device window cell, a 140-device counter, a 5 ps step checked against 2.5 ps at tt, the runs with
       and without the step side by side, and the oscillator fits on the counter's input load alone.
     - Bench loop prints its device count and each run's time. At tt the two steps gave 0 wrong counts each and
       residuals 0.8 of a point apart (doc/loop.md). The bench still takes about 12 minutes alone and 21 to 23
       inside a whole run, against 15 there (pending ``loop_runtime``).
   * - T3
     - At ss_hot one sample read 59.4 ps, of which current mismatch explains 13 to 18 ps.
     - serious
     - A detector of sized TSPC flops in place of the kit flops, balanced switch drivers, equal loads on both
       paths, and the current averaged after the dummy switch has turned off.
     - Bench pump prints the delay from each input edge to its switch in every sample, and static_phase_error at
       three output levels over 10 samples a corner.
   * - T4
     - An UP pulse in lock can last 2.5 ns at ff_cold, past a 2.3 ns sampling edge.
     - moderate
     - A window delay made of a replica of the reset path and a starved ramp on a gate-oxide capacitor, fed by
       the pump's temperature-flat reference current, within 4 ns.
     - Bench pump prints window_lead_ns against lock_lead_ns at each corner, and ``make crossings`` at the four
       crossings (doc/crossings.md). Bench logic locks at 23.41 with M = 65535.
   * - T5
     - A commit followed by a write before the transfer ends hands the modulator a set that was never checked.
     - moderate
     - A holding register released only by the acknowledge, transfer at the next divider cycle, STATUS.pending,
       and pslverr on a shadow write while pending.
     - Bench logic writes during a pending transfer and checks pslverr and an unchanged set.

Fourth review
-------------

The fourth review read the calibrated loop as built, with a few of the benches' own decks rerun with more nodes
saved. U6, U10 and the lock part of U11 concern the logic, and their rows name the cases of bench logic that cover
them.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - An off bank bit held its plates at vdd through 500 kohm, and the plates followed the tank's swing, so the off
       switch saw 2.16 V at tt and 2.30 V at ff_cold from plate to gate, past the kit's 1.95 V.
     - serious
     - Each off plate is tied to its own tank node by an NMOS a unit, so it rides on the tank's common mode (about
       0.65 to 0.75 V), and an on plate is pulled to ground. Local inverters a bit drive the switches and ties.
     - Bench vco prints the largest \|Vgs\|, \|Vgd\| and \|Vds\| of every 1.8 V device of the core, bank and varactor, the
       junction voltages and the largest voltage across a varactor, over the last 8 cycles in bands 0 and 31 at both
       window ends, as rows vco_mos_vgs, vco_mos_vgd, vco_mos_vds (at most 1.95 V) and vco_varactor_voltage (at most
       2.0 V) at every corner. The buffer's output NMOS, outside these rows, reads 1.954 V at ff_cold
       (``vco_buffer_stress`` in ``signoff/pending``).
   * - U2
     - In fractional mode the amplifier had to source the mean offset current (36 to 44 uA) from 30 uA tails, so the
       dummy node sat about 200 mV below cp after 0.2 us.
     - serious
     - A matched copy of the offset current (9 units of the UP mirror) feeds the dummy node while the offset is on,
       and cp_amp has a second stage (PMOS common source with Miller compensation) whose output resistance is 5 to
       7 ohm.
     - Bench pump's 2 us fractional deck prints the mean and peak of dummy less cp. Bench settle prints both over its
       held periods, the mean as row dummy_offset (at most 5 mV) at every corner.
   * - U3
     - One varactor section at a fixed 0.78 of the supply gave 11.0 to 41.8 MHz/V within 0.25 V of the window
       centre at ff_cold.
     - serious
     - Three cap_var_lvt sections (10, 3.4 and 11.3 units) with gates at 0.40, 0.72 and 0.90 of the supply from one
       ladder, each tap filtered by MIM, section 3 on a smaller coupling capacitor to keep its voltage under 2.0 V.
       PUMP_TABLE follows the measured gains.
     - Bench vco prints the loaded gain at 0.3 to 0.7 of the supply and row kvco_ratio (at most 2) at every corner.
       ``scripts/varactor_step.spice`` shows each section's settling after a vtune step.
   * - U4
     - The bank's largest bit settled in about 0.5 us, while the search counts from 60 ns after a band change.
     - serious
     - The 500 kohm plate resistors gave way to pull-downs and ties scaled with the bit and driven by local
       inverters, so every plate settles within a few nanoseconds.
     - Bench vco runs band changes 0 to 16 and 15 to 16 with the search's timing and prints row band_change (at
       most one count, the window's first 200 ns simulated and the rest extended from the runs' frequencies) and
       row bank_settle (at most 12 ns, a fifth of the 60 ns) at every corner.
   * - U5
     - Series enable devices in the pump's source stacks left about 0.43 V of gate drive at a window edge at 1.71 V,
       and the zero-charge offset moved 30 to 50 ps between the centre and 0.25 V either side.
     - serious
     - The series enables are removed, en gates only the offset current and its copy, the detector's reset keeps the
       switches off while the pump is disabled, and all four switches are 16 um.
     - Bench pump judges static_phase_error at five levels from a quarter to three quarters of the supply over 10
       samples a corner, and prints each level's offset, the up/down mismatch and each source's stack margin.
   * - U6
     - in_window entered the reference domain unsynchronised, and the sequencer left LOCKED only on the detector's
       lost pulse. A model run that split one capture (locked took the new value, lost the old) held lock for 2000
       cycles with the oscillator 16 MHz off.
     - serious
     - A two-flop synchroniser on in_window and on the monitor bits (crossing table of ``doc/logic.md``). The
       sequencer leaves LOCKED whenever its detector is not locked. The model asserts that LOCKED follows a locked
       detector within one reference edge.
     - Bench logic: window_random (oscillator stopped, in_window changed at random phases, a quarter of the changes
       on the reference edge) and detector_split (the detector unlocked for one cycle with nothing else changed,
       which the assertion stops on the logic before the fix). Every case runs under the assertion, and
       ``benches/logic.py`` counts a case that it stops as failed (row logic_bench). A simulation cannot split a
       capture itself, so window_random also passes on the logic before the fix.
   * - U7
     - frac_spur read -59.388 dBc with no coupling, with the wire estimate and with 50 ps, because the forward
       coupling moves every retimed edge alike, and the row had left the pending list on the wire estimate.
     - serious
     - Bench model prints the spur at 1, 10 and 100 times the coupling, the coupling's own line, and the fixed-instant
       form on the coupled waveform with its harmonics. The reverse path is added as an upper bound. The row's
       figure is not printed until the capacitance is extracted.
     - Bench model (frac_spur_wire_estimate_dbc, frac_spur_x10_dbc, frac_spur_x100_dbc, frac_spur_coupling_*,
       frac_spur_fixed_instant_*). frac_spur and ``model_reverse_coupling`` stand in ``signoff/pending``.
   * - U8
     - Agreement was judged on a model whose tank was moved until it locked where the transistors did. The model as
       fitted agreed to 36.30 % at ff_cold.
     - serious
     - Row agreement judges the model as its block fits give it. The fit reads each point after the varactor bias has
       settled, removes the trapezoidal rule's known frequency error at the run's steps, and fits the table from
       rail to rail as bench model does. The moved model is printed beside it as a diagnostic.
     - Bench loop (agreement_pct, agreement_aligned_pct, model_lock_band, loop_trapezoidal_ppm) at every corner.
   * - U9
     - The pump bench and the oscillator gain deck sank ideal 20 uA references, and ref_spur took band 16's gain.
     - moderate
     - Every pump deck runs on the bias cell with each output on its real consumer, and ref_spur takes the gain at
       the band nearest 2.446 GHz at each corner.
     - Bench pump (lock_band and the gains either side of half the supply) at every corner and in every sample.
   * - U10
     - No case of bench logic lost lock with the reference running, so the drop path (misses, the slip drop, LOCKED
       to SEARCH or ACQUIRE, loss_toggle) never ran. ACQUIRE had no time-out, offset_en stayed on in integer mode,
       LOCKCFG was never checked, and a CTRL write while pending answered pslverr yet changed enable.
     - moderate
     - ACQUIRE times out after 4096 reference cycles, sets STATUS.lock_timeout and searches again with auto_relock.
       offset_en acts in fractional mode only. A commit refuses a lock count below 100 and a set with enable clear,
       and a CTRL write while pending changes nothing.
     - Bench logic (row logic_bench): lock_loss_search and lock_loss_acquire (one band moved with vtune held, lock
       low within 1 us, lock_lost, SEARCH or ACQUIRE, relock), slip_drop, acquire_timeout_search,
       acquire_timeout_wait, offset_integer, lockcfg_floor, commit_disabled and pending_write.
       ``tests/faults/logic_loss_toggle.patch`` fails 6 of the new cases, each on its lock_lost check, and none of
       the cases before them. The bench
       still runs on the hand-written parameters of ``tests/cases/model_params_tt.txt``, until the file that
       ``scripts/logic_params.py`` writes from a fit at tt is committed.
   * - U11
     - lock_time and phase_margin were judged at N = 24.46 only, and the model's tuning table was flat beyond 0.3
       and 0.7 of the supply, where acquisition can take vtune.
     - serious
     - Bench model runs from reset at 24.46 and at 23.40 to 24.60 in steps of 0.05 (M = 20), and the table is fitted
       from rail to rail with more points where the curve bends.
     - Bench model prints the worst lock time and least margin with their ratios and a table by ratio at every
       corner. The false lock that the range shows is ``lock_frequency_check`` in ``signoff/pending``.
   * - U11 (lock)
     - The 3.6 ns window held a 4 ps-a-cycle drift for the whole lock count, so lock asserted at ff_cold with vtune
       at 0 V and the output 414 ppm slow. The slip check only sees errors near 1 %.
     - serious
     - A tuning monitor compares vtune with both window edges. The detector counts a cycle towards lock only with
       vtune inside, and in lock a cycle with vtune outside is a miss, so drift that takes vtune out starts a new
       search.
     - Bench logic: false_lock (band held at half the monitor's low edge, 400 ppm slow, the window alone holding
       for longer than the lock count, no lock in 100 us) and drift_after_lock (vco_drift ramped after lock until
       vtune leaves the window, drop, lock_lost, a new search and relock with vtune inside). The frequency error at
       lock over the ratio sweep is bench model's row lock_frequency.


After the fourth review
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - From a clear, a falling stage of freq_counter stalled: 34 of 1762 counts at ff_cold.
     - serious
     - Keepers for 0 in falling stages lengthened to 1 um.
     - Bench vco, row counter_search: search window from a clear, two rates.
