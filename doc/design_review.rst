Design review
=============

The plan was reviewed twice by reading and hand calculation before any circuit was simulated. Each finding below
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
     - Preset switches: loop_filter schematic only, no run exercises them yet. Search and counter: not built
       (pending ``band_search``).
   * - R2
     - The modulator's own 8 MHz line at 23/50 passes a 1 MHz loop at -44.8 dBc, and worse with fast passives.
     - serious
     - Closed-loop bandwidth of 1 MHz (crossover near 0.7 MHz), C1/C2 about 80 with the third pole at 14 times the
       crossover, and a start value for the third accumulator.
     - Seed input: ``tests/test_mash.py``. Filter values: loop_filter schematic. frac_spur needs the model
       (pending).
   * - R3
     - With C1/C2 = 30 the phase margin falls to 49.5 deg at 1.8 times the loop gain with slow passives.
     - serious
     - Filter of R2, bias resistor of the loop filter's poly type, pump code following the band.
     - Bias resistor type: bias schematic. phase_margin needs the model (pending).
   * - R4
     - Both pump currents flow for the whole reset path, 0.5 ns at tt and 1.0 ns at ss_hot, so 6 % mismatch gives
       60 ps of static phase error.
     - serious
     - Up and down within 2 % in every mismatch sample, budget at ss_hot, overlap printed.
     - Bench pump: static_phase_error over 10 samples, up and down mismatch and reset overlap printed at each
       corner. The 2 % bound holds at tt and ff_cold but not at ss_hot (-1.7 to -2.3 %) since the pump's
       enable switches were added, and static_phase_error misses in two ss_hot samples. Both are pending.
   * - R5
     - A stopped reference leaves DN set, vtune falls to ground and lock stays asserted.
     - serious
     - Registers on pclk, a reference-activity monitor in the divider domain.
     - Not built (pending ``reference_monitor``).
   * - R6
     - An 8 % offset moves the mean phase by 800 ps, less than the modulator's swing of 855 ps, so the pump leaves
       its quadrant.
     - moderate
     - Offset current of 12 % of Icp, switched by a mode bit and off in integer mode.
     - charge_pump schematic. The loop bench runs with the offset on at 24.46, the pump bench with it off in
       integer mode. The smallest pump pulse needs the model (pending).
   * - R7
     - Writing NUM before DEN refuses a legal setting, and ratio registers cross domains unsynchronised.
     - moderate
     - Shadow registers, one commit that checks the whole set, transfer by request and acknowledge.
     - Not built (pending ``register_commit``).
   * - R8
     - A lock window of half oscillator periods cannot be built from kit flip-flops.
     - moderate
     - A window cell in the PFD samples UP and DN with a delayed edge, one in-window bit a reference cycle.
     - Not built (pending ``lock_window``).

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
     - Not built (pending ``band_search``), rule recorded here and in the pending row.
   * - S2
     - A divider edge that leads the reference by 5 ns is reset by the reference edge and both outputs are low when
       the delayed reference samples them, so an oscillator 0.1 % fast reads in-window most of the time.
     - serious
     - UP is sampled by the delayed reference edge and DN by an equally delayed divider edge, both low required.
       The model's window works the same way and a fast, unlocked oscillator is a logic bench case.
     - Not built (pending ``lock_window``), rule recorded here and in the pending row.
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
