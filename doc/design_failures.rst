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
   * - The loaded loop locked at 62.8 MHz/V at 0.77 V at tt and on a flat curve at 1.31 V at ss_hot
     - The varactor's gate sat on the tank, whose common mode put the steep region below mid-window
     - Gates AC-coupled to the tank and biased at 0.78 of the supply, so the steepest point is at mid-window
   * - After the varactor was AC-coupled, the 8 ns band runs read a curve shifted by 0.18 V
     - The tank's common mode falls by 0.15 V as the swing builds, and 260 kohm held the step on the gate for 0.5 us
     - 10 kohm gate resistors and 14 um coupling capacitors, so the gate settles in about 5 ns
   * - Varactor gain half of what its width predicted
     - The kit's symbol writes VM as the instance multiplier too, so capacitance grows with VM squared
     - Sized by W at VM = 3
   * - Band overlap 13 % at ss_hot
     - With the curve centred, the top bands spanned 25 MHz in the window against 22 MHz steps
     - Varactor W raised to 6 um and bank units cut to 4.9 um square
   * - Bank plates had no DC path, so every oscillator deck needed a .nodeset
     - Bottom plates were tied only to their switch
     - Each bit's plates biased through 500 kohm to ground when on and to vdd when off
   * - No operating point for the oscillator bench's divider deck at ff_cold once the bank's .nodeset was gone
     - The buffered clocks rest near mid-rail in DC, so the divider and the kit flop on div_clk sit at high gain and
       gmin and source stepping fail. A wider second buffer stage, or a transient operating point, fixed one deck and
       broke another
     - That deck loads div_clk with the flop's 2 fF clock pin instead of the flop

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
   * - The frequency counter started from 0 instead of its preset of 4088 in the bench
     - Initial conditions on the outputs alone left each stage's inner nodes to the operating point, which holds
       no state in a dynamic flop
     - The bench sets each stage's x and y nodes as they stand after the stage's last toggle
   * - At ss_hot the frequency counter's count decays 1 us after the window closes (bit 3 between logic levels
       after 1.4 us)
     - Each stage's y node holds 0 dynamically while its clock is low and leaks up through the two PMOS above it
     - Not fixed yet. The logic must latch the count within 1 us. Higher-threshold PMOS on y's pull-up, which cost no
       devices, are the next thing to try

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
