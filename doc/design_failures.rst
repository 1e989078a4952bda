Design failures
===============

Each entry is a failure met while the first loop was brought up on transistors, with its cause and the fix that
is now in the design. Block documents in this folder give the details.

Oscillator
----------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - Too little headroom for 2.8 mA of tail current
     - Standard-threshold PMOS pair at about 1 V threshold
     - PMOS pair changed to pfet_01v8_lvt
   * - Upper half of the window barely tuned
     - Low-threshold NMOS put the tank at 0.67 V
     - Standard NMOS and a wider low-threshold PMOS raise the tank to about 0.89 V
   * - First cut ran at 4.5 GHz
     - No fixed tank capacitance
     - Fixed MIM across the tank and a 2.5 nH coil
   * - Band overlap fell to 27 % at ss_hot
     - NMOS widened for gm, which lowered the tank voltage
     - PMOS widened instead, overlap back to 48 %
   * - Time step collapsed at start-up
     - Tank started at a fixed 0.8/0.7 V, far from its DC level
     - Benches start the tank 0.05 V either side of half the supply
   * - "out of range for cosh" in the varactor model at ff_cold
     - Bank plates have no DC path at the operating point
     - .nodeset of 0 V on the bank plates in every oscillator deck

Divider
-------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - Counter read 28 instead of 16
     - Charge sharing in the TSPC first stage with its clock PMOS at the supply side
     - Clock PMOS placed next to the internal node in every TSPC flop
   * - Modulus control raced the counters
     - The textbook 4/5 samples mc in two states
     - mc is sampled in state 010 only
   * - First period read 17 at ff
     - A stale swallow count from the start-up state
     - mc gated by the load
   * - Retimer margin of 0.15 to 0.25 of a period at tt
     - Three-stage ps_out buffer
     - ps_out taken one inverter from the flop, faster first retimer flop
   * - div_clk drooped 0.4 V on every clock edge
     - A TSPC output holding 1 is dynamic
     - Last retimer flop built from clocked inverters with a static output

Pump, detector and filter
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - Static phase error near 100 ps
     - Kit buffers crossed at mid-supply, so both switches of a pair were briefly off
     - PFD outputs through inverters of unequal strength, so each pair makes before it breaks
   * - 12 uA error during the reset overlap
     - Switching kicked the cascode gates
     - 1 pF on each cascode gate
   * - UP switches barely on
     - Standard PMOS with 0.34 V across
     - Low-threshold switches
   * - "timestep too small" with the offset off
     - The idle offset source left a floating node
     - The offset current is steered to vdd when off
   * - The pump gave almost no current for over 100 ns after en rose, so the first transistor loop did not
       correct its phase step (residual 103 %)
     - en pulled the mirror gates off, and they recharged from 20 uA through 4 um gates
     - en now opens switches in series with the outputs while the mirrors stay biased, and matching always-on
       switches keep the dummy legs balanced

Bias
----

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - Start-up never released, 7.5 uA at tt
     - The start-up sense device could not pull its node low against the pull-up
     - Sense device widened to 4/0.5
   * - Stuck at 0.33 uA at ss, -40 C, 1.71 V
     - The start-up device shorted the two bias nodes, leaving a PMOS and an NMOS diode in series
     - Its source moved to vss
   * - Enable start read 2.2 us at ff_cold
     - Trapezoidal ringing of the sensed currents, with node voltages flat
     - The start-up runs use Gear integration

Modulator and loop bench
------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - Ratio read 0 until the first div_clk edge
     - Verilator starts registers at zero and sees no reset edge at time zero
     - The wrapper holds Nint until the first clock
   * - ngspice crashed with two co-simulated libraries in one run
     - Both Verilator libraries export the same class names
     - The behavioural divider and its modulator share one library
   * - The loop's phase error moved with the modulator by up to 1 ns a cycle
     - The modulator's accumulated phase was left in the error
     - The bench subtracts it cycle by cycle (second review S3)
   * - The first closed loop with the fixed pump slipped, pumping down for 8.6 ns a cycle
     - The DN flop settled high at the operating point, so the detector paired each divider edge with the next
       reference edge
     - The loop deck starts both detector flops low. The detector needs a reset from the sequencer, listed as
       pending
   * - Fitted frequency 400 ppm from the loop's
     - The tail filter settles over tens of ns, after the fit had counted
     - The loaded fit runs 30 ns and counts over the last 12 ns

Lock window
-----------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - The first window took only 1.2 ns of reference lead at tt, with its bit falling 3 ns after the edge
     - The ramp ran while the delayed pulse was high, so the replica delay moved both ends of the ramp and dropped
       out of the window
     - The ramp starts on the delayed pulse and stops on the undelayed one (MN_late and MN_either in series)
   * - A divider lead of 3 ns read in window at the next reference edge
     - The first latch cleared when each pulse started, so a pulse that began before the reference edge showed its
       own unfinished state to the logic
     - in_window changes only when a pulse ends or the ramp trips, and floats while a pulse is on
   * - "Timestep too small" on the pump's enable node at a reference edge in the window bench
     - Trap with a 4 ps step cap, as in the pump bench
     - The window bench caps the step at 3 ps
   * - At ff_hot (1.71 V, 125 C, low passives) the window took only 1.45 ns of lead, and at ss_cold a 6 ns UP
       pulse read in window
     - The ramp current comes from the bias cell, which is proportional to absolute temperature over the poly
       resistor, so it runs from 14 to 28 uA over the crossings
     - Not fixed. The ramp needs a current that does not follow temperature, or a delay referred to the reference
       period

Settling run
------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - Divider edges in the settling deck moved by up to 40 ps from where the oscillator phase put them
     - A comparator on an integrated phase node has no breakpoint, and ngspice stepped over its edges with 100 ps
       steps
     - The behavioural divider is an event-driven oscillator at the divider's rate, whose edges are breakpoints
   * - Settling at ss_hot missed 1 ppm, with the frequency still 54 ppm high after 16 modulator periods
     - The band chosen at the window centre locks at about 1.25 V, where the varactor curve gives about 2 MHz/V, so
       the loop gain is a small fraction of its design value
     - Not fixed yet. The band must be chosen from the loaded oscillator with the lock point inside the window, and
       the varactor's swing centred on the window
