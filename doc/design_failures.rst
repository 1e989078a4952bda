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
   * - Bench vco ran past its 20-minute time-out at ff, high passives, 1.89 V and -40 C (crossing ff_high), in its
       loaded-gain deck after the band figures
     - Not found. The deck was still running when the time-out stopped it
     - None yet, listed for the crossings
   * - Loaded gain 11.0 MHz/V 0.25 V below mid-window and 41.8 MHz/V 0.25 V above at ff_cold
     - One varactor section at a fixed 0.78 of the supply. Its steepest point moves about 0.1 V with process, and the
       curve is sharper in the cold
     - Three sections biased at 0.40, 0.72 and 0.90 of the supply, whose slopes overlap across the window. The gain
       ratio from 0.3 to 0.7 of the supply is 1.10 at tt, 1.21 at ss_hot and 1.22 at ff_cold
   * - The first stepped varactor put 2.07 V at tt and 2.18 V at ff_cold across section 3 with vtune at ground
     - Its gate sat at 0.96 of the supply and carried about 0.41 V of the tank's swing through a coupling capacitor of
       twice its capacitance
     - Section 3 at 0.90 of the supply with a coupling capacitor of 0.8 of its capacitance, which passes about 0.45 of
       the swing and moves its steepest point closer to its bias. The largest is now 1.92 V, at ff_cold
   * - counter_errors 1 at ss_hot (20 counted against 19) with the first stepped varactor, in both of its versions
     - Band 0 at 0.75 of the supply moved to 2.584 GHz, and the counter run's window closed 43 ps before a ps_out
       edge (49 ps in the other version), inside the 70 ps in which the window sample may take that edge
     - None in the oscillator. The final varactor happens to leave 92.5 ps, and the count is exact. The counter run
       still has no window phase of its own that keeps both edges clear of ps_out edges, as the hold run has
   * - Off bank plates peaked at 2.15 V in band 0 and 2.28 V in band 16 at tt, so the off switches saw that from
       plate to gate, past the kit's 1.95 V (hand runs of the vco bench's oscillator deck at 0.75 times the supply)
     - Off plates were held at vdd through 500 kohm and followed most of the tank's swing above the supply
     - Each off plate is tied to its own tank node by an NMOS per unit, so it rides on the tank's common mode
   * - The bank took about 0.5 us to settle after a band change, while the search opens its window 60 ns after it
     - 500 kohm plate resistors on up to 1 pF of plate
     - Pull-downs to ground for an on bit and ties to the tank for an off bit, scaled with the bit
   * - With the ties in, ``off4`` rode 0.1 V above the supply at tt
     - The ties' channels couple the tank's even harmonic onto their gate line, which one minimum inverter could not
       hold
     - The inverter scaled with its bit
   * - Bit 4 took 11.2 ns to settle at ss_hot, against 12 ns allowed (hand run of the bench's band-change deck)
     - Its 0.7 pF of switch gate was driven straight from the kit buffer on ``b4``
     - A local inverter pair per bit drives the switches, 6.3 ns
   * - Off plates took 10.7 ns to reach their tank node at ss_hot (same deck)
     - Ties of L = 0.5 um have little overdrive with their source near 0.75 V
     - Ties of L = 0.25 um, 6.3 ns
   * - The buffer's output NMOS MN2B sees 1.954 V from drain to source at ff_cold in band 0, past the kit's 1.95 V
     - ``ck_out`` overshoots the supply by about 64 mV into the bench's 15 fF load
     - None yet. The vco bench prints it as stress_buffer_vds_v, with no row
   * - Bench model stopped at ss_hot with the three-section varactor and the tied bank: "out of range for cosh" in
       a fit run of band 5 at 0.7 of the supply
     - Gmin stepping took a section 3 gate far from its tap, and the varactor's charge expression overflowed. ngspice
       went on to a valid operating point, but every bench treats that error as a failed run
     - The oscillator decks give the varactor's taps and gates a ``.nodeset`` at their ladder shares (0.40, 0.72 and
       0.90 of the supply). The same deck then ran without the error, and the whole CI run met every row at ss_hot
   * - Bench noise estimates 15.65 ps of random jitter at tt, against 1.5 ps
     - The bias cell's current noise on ``ib_vco``, mostly flicker, reaches the tail multiplied by 140 and filtered
       by R1 and C1 only above 8 MHz, and the tail current pushes the frequency by -65 MHz/mA
     - None yet. doc/noise.md gives the estimated effect of a tail gate corner of a few kilohertz with a start-up
       switch across R1, and of larger bias devices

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
     - The bench set each stage's x and y nodes as they stood after the stage's last toggle. The counter that holds
       its count is static at rest, and the bench now sets its outputs alone
   * - At ss_hot the frequency counter's count decays 1 us after the window closes (bit 3 between logic levels
       after 1.4 us)
     - Each stage's y node holds 0 dynamically while its clock is low and leaks up through the two PMOS above it.
       In a ripple chain every stage's clock is the bit below, so some stage always rests at the level where a node
       floats
     - Each stage is clocked by the carry of the one below, which rests at the level where the stage's first two
       nodes are driven, and two keepers hold the third. Rising and falling stages alternate, bit 10 is a latch and
       bit 11 is tied low, which keeps the cell at 140 transistors
   * - First cut of the held counter: bit 1 rose only to 1.3 V and fell back at rest
     - The keeper for 0, gated by the inverse, stays on through the evaluation that raises the bit
     - The keeper takes its gate from the node between the first stage's series NMOS, which the rising bit pulls
       low
   * - The carry pulse had shrunk to a runt by bit 9, and a development run read 1549 instead of 2061
     - A carry leaves its rest level through two series transistors and returns through one equally wide, so every
       stage shortened the pulse by about 70 ps at tt
     - The rest transistor is the weaker one, so the pulse keeps its width along the chain
   * - A clear through the stages' own supply or ground left bits set (count near 1.2 V or 0.8 V)
     - count_clear as an NMOS source lifts a node only to about vdd - Vt, and clear_b as a PMOS source lowers it only
       to about the PMOS threshold, too little to flip a stage against its keepers
     - One NMOS on count_clear in every stage
   * - A clear NMOS on the bit of a rising stage left the stage set
     - The node between the first stage's PMOS stayed high, so the keeper that raises the inverse stayed off
     - The clear NMOS pulls that node down instead, which turns the keeper on
   * - Counting from a clear over a search window of 256 reference cycles, freq_counter read 34 of 1762 edges at
       688 MHz and 24 of 256 at 100 MHz at ff_cold. On such a count the band search sees every band far too slow,
       ends in cal_fail and never asserts lock. At tt the same deck counted 1722 of 1722 with steps of 50 ps or less but 186 with
       200 ps steps, so the run now takes 25 ps
     - In the falling stages the keeper for 0 (0.42/0.3 um) takes its gate from the node between the first stage's
       NMOS, which floats at its rest level, up to 1.42 V at ff_cold, when the clock falls. The keeper then beat the
       two series PMOS, and bit 3 stalled at 0.41 V, below the threshold that pulls that node down. The bench's counter
       runs started from 1016 and counted about 20, so no stage toggled after a long rest
     - The keeper for 0 is 1 um long in every falling stage, which lets the bit pass mid-supply against it at every
       corner and crossing. In single-stage DC runs 0.5 um cleared mid-supply at ff_cold by 0.04 V, and 1.26 um
       pull-ups with the 0.3 um keeper reached 0.93 V against 0.945 V. Bench vco counts from a clear over a search
       window at the top band's rate and at 100 MHz (row counter_search)
   * - The counters' hold gave no div_clk edge at its release, where the first version of the model's divider gave
       one within about an oscillator cycle, and one div_clk edge just after hold rose
     - hold keeps div_out low, and the retimer turns a low div_out into a high div_clk, so div_clk rises once after
       hold rises, stays high through the hold and falls at the release. Its first rise comes at the end of the
       first full period, N cycles after the last ps_out edge before the release
     - None in the divider. The model's divider now holds div_clk high and gives its first edge N cycles after the
       last load, and the sequencer releases hold at the edge that enables the pump (doc/divider.md, Hold)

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
   * - Static phase error of 59.4 ps in a mismatch sample at ss_hot, and no zero found in another
     - The kit flip-flops' clock-to-Q and reset-to-Q delays, on minimum devices, differed between the UP and DN
       paths, and the slow edges of the 0.42 um skewed inverters added more
     - TSPC flops of sized transistors, fast balanced drivers on the switch commands, and the dummy commands
       one inverter after them on both paths
   * - Up and down currents 2 to 4 % apart at ss_hot
     - The bench averaged each current from 1.2 ns into a 3 ns pulse, while the dummy switch was still turning
       off and took part of it
     - 4 ns pulses averaged from 2.3 ns on. The settled currents agree within 0.6 % at nominal devices
   * - Static error 30 to 52 ps apart between 0.25 V below and 0.25 V above the window centre
     - The switches' charge and timing follow the output level, with the PMOS switch weakest at the bottom and
       the NMOS switch at the top. Switch drivers 1.6 times stronger changed the spread by less than 3 ps, so the
       command edges are not the cause
     - The DN polarity inverter is unbalanced so that the two ends sit either side of zero. The narrower switches
       below later took most of the spread out
   * - At ss, 1.71 V and -40 C the pump gave 167 uA from a 13.8 uA reference, a ratio of 12.1 against 15
     - The 1 um code switch, with its source 0.73 V above its body, could not pass 20 uA on 0.98 V of gate drive,
       which pushed the segment PMOS into triode
     - Code switches 4 um wide, and the reference PMOS units 6 um wide so that the bias sink keeps 0.4 V
   * - The enable switches in series with the UP and DN outputs had about 0.43 V of gate drive at their weak end
       of the tuning window at 1.71 V, and UP fell to 281 uA against 299 uA DN at ss_hot with cp at three quarters
       of the supply
     - An enable device on each output, in series with the steering switch, took the headroom that the source
       stack needs at the window's edges
     - The enable devices are removed. en gates only the offset current and its copy, and the detector's reset,
       which follows en_cp, keeps both switches off while the pump is disabled
   * - Static error of 44 ps with cp at a quarter of the supply and -21 ps at three quarters, at tt and nominal
       devices
     - The channel charge of the 32 um DN and 24 um UP switches follows the output level, and the part of it that
       ends up on cp moved with cp
     - Switches of 16 um. Narrower UP switches (12 um) left too little headroom at ss_hot, where UP fell 1.7 %
       below DN with cp at three quarters
   * - The dummy node sat about 200 mV below cp from 0.2 us on in fractional mode
     - For the 1.2 ns a cycle that UP outlasts DN, the DN dummy leg sinks the whole DN current from the dummy node,
       36 uA on average at tt, and the amplifier's 30 uA tails could not source it
     - A copy of the offset current, 9 units of the UP mirror, sources into the dummy node while the offset is on
   * - With the offset copy, the dummy node still sat 6 to 7 mV below cp in fractional mode at tt
     - The follower's closed-loop output resistance was about 4.7 kohm, and the up and down currents leave the dummy
       node about 1 uA to carry
     - A common-source output stage with Miller compensation, which brings the output resistance to a few ohms
   * - With the two-stage amplifier, the static error at a quarter of the supply read 53 ps at tt against 14 ps
     - The decks forced the dummy node to the output level by .ic. The output stage then started out of balance,
       and the dummy node drifted by 35 mV during the search
     - The decks force only the flops and give the dummy node a nodeset, so the operating point balances the
       amplifier
   * - A main run of the pump bench printed "static_error_ps = 18.40ripple in integer and fractional mode"
     - The figures were printed while the ripple deck started on the second worker, and its progress line broke into
       them
     - The main run prints its figures only once every deck of the pool has finished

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
   * - Icp times R1 ran from 0.77 to 1.34 times its tt value over -40 to 125 C
     - The pump took a copy of the beta multiplier's current, which is proportional to absolute temperature over R1
     - The pump's reference is the gate-source voltage of a weak-inversion lvt device over nine units of R1, with a
       small copy of the beta multiplier's current added
   * - The first gate-source reference relaxed with a period of about 3 us and left ib_cp near 0.8 uA
     - Its own mirror fed the sensing device, which closed a second, positive loop, and the large copy gates on the
       follower's output put a second pole close to the first
     - The sensing device is fed from the beta multiplier, the output leaves through a separate mirror, and 2 pF on
       the high-impedance node sets the dominant pole
   * - With one 59 um resistor for R2, Icp times R1 was 4.5 % lower with high resistors than with low ones
     - The contact resistance is 16 % of R1 but 2 % of the long resistor, so R2/R1 moved with the resistor corner
     - R2 is nine units of R1's geometry in series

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
   * - The loop bench gave no value at ss_hot
     - The band was chosen at mid-window from the unloaded oscillator with an ideal 20 uA bias, and the loaded
       oscillator then needed a tuning voltage above the window, so the secant left it
     - The fit chooses the band and the tuning table from the loop deck's own top level with the pump off, biased
       by the bias cell, and every preset stays inside the window
   * - At tt the band nearest 2.446 GHz at mid-window (band 11 at a 2.5 ps step) locks at 1.22 V, where the gain is
       5 MHz/V
     - The varactor's curve flattens above about 1 V, so the frequency at mid-window does not show where the lock
       point lands
     - The fit moves to the neighbour band whose lock point the tank equation puts nearest mid-window (band 10,
       0.77 V, 73 MHz/V). The sequencer's count at the preset can still pick the flat band
   * - The loop deck ran 0.1 to 0.2 % faster than the fit runs at the same preset with a 10 ps step
     - Trapezoidal integration's phase error falls with the step, and the loop deck's co-simulation events
       shorten its steps
     - The first alignment run measures the offset, and the next preset comes from the fitted curve shifted by it
   * - The oscillator fell 2.5 % within 60 ns of the pump's enable, and the loop never locked (runs at 5 and 10 ps)
     - The DN flop left its .ic state within the first nanosecond and came up set, so the first divider edge
       left DN high and the detector paired each divider edge with the next reference edge
     - A lone reference edge 4 ns after the first divider edge clears the detector from any state before the
       matched pair and the pump's enable
   * - The loop bench at ff_cold ran past its 30-minute time-out in a whole run, after the varactor was centred
     - In the ff and cold models a nfet_01v8 of 0.15 um that is fully on with little or no drain current stops
       Newton's iteration. The bank switches of every bit at 1 sit in that state, and with several bits set gmin
       and source stepping failed. The transient operating point then stalled, or with a 1 Tohm shunt it ignored the
       preset and the fit read vtune at 0.23 V. The varactor's "out of range for cosh" came from those iterations
     - Bank switches at L = 0.25 um, buffer footers at 10 um by 0.25 um and the varactor divider's switch at 0.5 um.
       The loaded deck reaches its operating point by gmin stepping at every corner without the shunt, the decks
       skip the plain Newton attempt (noopiter), and the fit holds vtune through 1 kohm
   * - At tt the transistor loop left 85.4 % of the 300 ps step after ten cycles, against 79.9 % in the model and
       79.8 % in the linear loop from the same fits
     - The reference was phased from the few modulator cycles of the alignment run, so the UP pulses averaged
       0.64 ns against the 1.27 ns that balances the offset current. The mean current pulled vtune 0.1 V below its
       preset within the first cycles, where the varactor gives 29 MHz/V instead of 40.7 MHz/V
     - The bench takes the modulator's whole sequence from a run of the modulator alone and phases the reference so
       that the pump's charge over the run balances under the fitted pump law. The transistor loop then leaves
       83.06 %, the model 80.07 % (agreement 15.0 %)
   * - With the balanced start the transistor loop still corrects 2.8 points less than the linear loop at tt
     - The varactor's gates are biased through 10 kohm from a node with 1.8 pF that sees about 100 kohm, so they
       follow vtune by about 17 % for a few hundred nanoseconds. The oscillator's gain on the loop's time scale is
       33.5 MHz/V against the static 39.7 MHz/V
     - The divider is remade in res_high_po_1p41 at 0.3 mA (about 1.2 kohm of source resistance) with 4.4 pF, and
       MEN widened to 40 um. A 50 mV vtune step now moves bias by 2.7 % of the step, and the gate's excess falls
       from 15.5 to 9.5 % at 10 ns and from 13.2 to 1.0 % at 30 ns (scripts/varactor_step.spice, schematic, tt).
       The loop bench at tt then leaves 82.56 % against 80.86 % in the linear loop and 80.50 % in the model
       (agreement 10.5 %, schematic)
   * - The model from the fits as they stood agreed to 36.30 % at ff_cold, and the row was met only with the
       model's tank moved to the transistors' lock point (fourth review U8)
     - The fit counted the oscillator from 5 ns, while the varactor bias still rose for about 30 ns, and the
       alignment run that placed the transistors counted from 15 to 50 ns. Both decks step at 5 ps, where the
       trapezoidal rule runs a 2.446 GHz oscillator 491 ppm slow, so the loop deck's offset was not a matter of
       shorter steps
     - The fit counts from 30 to 52 ns and divides each point's frequency by the trapezoidal rule's share at the
       run's own steps, so the model holds the oscillator's true frequency. The closed loop runs at 2.5 ps (122 ppm
       slow), and the row judges the model as its fits give it, with the moved model printed as a diagnostic
   * - The loop bench stopped at ss_hot on a 52 ns fit run (band 8 at 1.197 V): the oscillator edges did not span
       the divider edges
     - The run ended just after a divider edge and before the clock edge that closes that period
     - The fit's point measurement drops a divider edge that no clock edge follows

Model
-----

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - The oscillator model stopped on "missed a time slot" at its first edge
     - $realtime in a package reads whole time units in Verilator, so the package's clock stood still between
       nanoseconds
     - The parameters package keeps a femtosecond time unit
   * - No divider edge, then vtune at the rail once the pump was enabled
     - The logic's ratio read 0 before its first reset edge, and the divider model loaded P = 0
     - The divider loads the top bit of P as 1, as the counters do, and the testbench pulses reset so every
       asynchronous reset sees an edge
   * - vtune left the rails at the first pump pulse after the band search
     - A pulse of up to a reference period into C2 (2.9 pF) swings the pump output by about 1 V, and the filter
       model had no headroom limit
     - The pump current stops at either rail, checked at every oscillator edge
   * - The lock window passed pulses longer than its delay in the block test
     - One delayed assignment for both edges drops a pulse shorter than the delay in Verilator
     - Each edge has its own delayed assignment
   * - The modulator flagged a ratio of 3 at the first divider edge
     - Registers start at zero in Verilator, so the divider domain's reset synchroniser never fell and its
       asynchronous resets did not act
     - The model starts every register at ones and the testbench pulses reset
   * - Step response one cycle late
     - The testbench's record read the cycle counter in the same time step in which the reference generator
       advanced it
     - The cycle index is taken at the rising edge
   * - At ss_hot the model railed vtune at 23.41 and at 2.34 GHz
     - The search keeps the band nearest the target at mid-window, and the fitted tuning curve rises only 5.4 MHz
       above mid-window against a 16 MHz band step, so a target just above that band is out of reach
     - The varactor was centred on the window. On the centred oscillator every lock point of bench model at tt and
       ss_hot lies inside the window (doc/logic.md)
   * - At ss, high passives, 1.71 V and -40 C (crossing ss_cold) the oscillator fit saw one divider edge in 27 ns
     - Gmin and source stepping failed, and the transient operating point ignored the preset, so vtune sat near
       0.25 V, as at ff_cold
     - Seen before the bank switches were lengthened for the operating point at ff_cold (Modulator and loop bench
       above), and not repeated since
   * - At ff_cold the model's rail assertion stopped bench model and the loop bench's model run, 0.3 us after the
       search ended (whole CI run after the pump's reference was made flat)
     - The search kept band 19, whose whole tuning range is 2.441 to 2.462 GHz, with the lock point at 0.92 V. The
       model's records show each divider edge 3.5 ns after a reference edge and DN pulses of 6.5 to 7 ns, so the
       detector paired each divider edge with the next reference edge. At 326 uA these drove vtune from 0.945 V to
       ground, and the assertion that holds vtune inside the rails fired. The pump was enabled at whatever divider
       phase the search had left
     - The sequencer's div_hold holds the counters loaded for the last 4 cycles of PREPARE and releases them at the
       edge that enables the pump, so the first divider edge comes one period after the last load and pairs with
       the next reference edge. Bench model at ff_cold then locked in 26.20 us with a 68.90 deg margin, and the
       logic bench checks the longest detector pulse as the pump starts (doc/logic.md)
   * - A model run from reset at ff_cold, at a ratio that bench model did not run, took vtune from 0.945 V to 0 V
       within 2.5 us of the preset opening and held it there with the output 414 ppm slow
     - The oscillator fit measured the tuning curve only from 0.3 to 0.7 of the supply, and the model held the
       varactor flat beyond that, so the model had no gain where acquisition took vtune. lock_time and
       phase_margin were judged at 24.46 alone
     - Bench model fits the table from rail to rail with two more points where the curve bends, and runs from
       reset at 24.46 and at 23.40 to 24.60 in steps of 0.05, with the worst lock time and the least margin of the
       26 runs (doc/model.md)
   * - frac_spur read the same with no coupling, with the wire estimate and with 50 ps of edge shift
     - The retimer clocks div_clk from the oscillator, so every retimed edge reads the coupled waveform at the
       same phase and moves by a constant. The fixed-instant bound read a sine, whose only line falls at 46 MHz
     - The coupled waveform is the buffered clock of the divider fit with its harmonics, and the reverse path
       (each ps_out transition kicking the tank) is added as a bound. Bench model prints frac_spur and the
       fixed-instant bound at 1, 10 and 100 times the coupling, each with the coupling's own line, so that a term
       that cannot move is seen. The reverse path's line grows by 20 dB for each tenfold coupling
   * - phase_margin 54.72 deg at ff_cold, at N = 23.50 (band 27, vtune 0.602 V), once the rail-to-rail table
       resolved the curve's low end. With the reverse path the search chose band 28 there and the least margin was
       61.43 deg
     - The oscillator's gain there is 6.8 MHz/V, a sixth of its gain at the window centre, and the tuning from
       0.6 to 0.93 V covers only about 5 MHz against a band step of about 12 MHz, so the search leaves six of the
       26 lock points 0.15 to 0.35 V below the centre
     - None in the model. The oscillator's varactor must hold its gain within two times from 0.3 to 0.7 of the
       supply, and the row is open until it does (doc/model.md, phase_margin at ff_cold)
   * - Lock asserted with the output 304 ppm off at ff_cold (N = 23.95) and 164 ppm off at 23.40
     - The lock detector counts in-window cycles and slips, and a slow frequency drift during acquisition stays
       inside the window for the whole lock count
     - The tuning monitor (cells/vtune_monitor.sch) tells the logic when vtune is outside the tuning window, and
       the lock detector counts a cycle towards lock only while vtune is inside it. Bench model judges the largest
       error over every modulator period after lock first asserts (row lock_frequency, at most 100 ppm), and bench
       logic's false_lock case holds the oscillator 400 ppm slow below the window

Logic
-----

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - ngspice hung in the modulator library check once the wrapper took the divider domain
     - Registers start at zero in the compiled library, so the modulator saw Nint = 0 at its first edge, its range
       check stopped the library, and the d_cosim shim then waits on a Verilator context that it has already freed
     - Until the first commit, the divider domain gives the modulator its reset set as constants
   * - ref_lost set with the reference running, and a new search every few microseconds
     - The reference monitor watched a one-bit toggle, which reads the same when one divider edge falls just before
       a reference edge and the next just after, as the modulator does around lock
     - The monitor watches a 2-bit Gray count of reference cycles
   * - lock read 1 for about 100 ns after the reference returned
     - The sequencer's status crosses to pclk by its own handshake and still carried the lock of before the stop when
       the divider domain cleared ref_lost
     - The register side holds lock low after ref_lost until the status shows that the sequencer dropped lock
   * - lock stayed high for 2000 cycles with the oscillator 16 MHz off, in a model run that split one capture of
       in_window between the detector's flops
     - in_window changes at the end of a pump pulse, at any phase of the reference once lock is being lost, and the
       detector used it raw. Its locked flop took the new value and its one-cycle lost flag the old one, and the
       sequencer left LOCKED only on that flag
     - in_window, tune_low and tune_high pass two-flop synchronisers, and the sequencer leaves LOCKED at any edge at
       which the detector is unlocked. The model stops on "sequencer LOCKED with its detector unlocked" one edge
       after such a cycle
   * - On the logic before the tuning monitor (rtl/ of commit 853593d), bench logic's false_lock case locked with
       band 11 held at 0.225 V and the output 400 ppm slow, and drift_after_lock kept lock for 11.6 us after vtune
       passed 1.35 V, until vtune reached 1.66 V
     - The detector counted in-window cycles alone, and the window held this drift for 650 cycles against a lock
       count of 640. In lock only window misses and the slip check could drop it
     - The detector takes a cycle as good only with both monitor bits clear, and in lock a monitor bit is a miss.
       false_lock then sees 862 in-window cycles in a row and no lock, and drift_after_lock drops lock 0.7 us after
       vtune first leaves the window
   * - On the same logic, ACQUIRE waited for ever with in_window clear, integer mode kept the offset current, and a
       lock count of 99 and a commit with enable clear were taken. A CTRL write of 0 while a transfer waited in BIAS
       answered pslverr yet turned the sequencer off, so the transfer was still pending 10 us later
     - None of these rules was in the logic, and no case of bench logic tried them
     - The ACQUIRE time-out with STATUS.lock_timeout, offset_en in fractional mode only, and the commit and pending
       rules of doc/logic.md. acquire_timeout_search, acquire_timeout_wait, offset_integer, lockcfg_floor,
       commit_disabled and pending_write check them
   * - The loop bench stopped with "d_cosim failed to load simulation binary" in its second run
     - The modulator libraries were rebuilt while the bench ran, and the build script removed the library's folder
       before building
     - The build script keeps the old library until the new one replaces it by a rename
   * - The planted search fault gave row logic_bench no value in a whole run, so the fault check failed
     - Eleven of the faulted cases ended on the model's vtune-rail assertion, and the bench took every case that
       stopped early as a run that did not finish and exited 1
     - A case that the model's own assertions stop (vtune at a rail, a ratio outside 16 to 31, the sequencer outside
       its states) counts as a failed case. Any other early stop still fails the bench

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
       pulse read in window. The first run of every crossing also found 1.48 ns at ss_low and a 5 ns lead in
       window at ff_high
     - The ramp current comes from the bias cell, which is proportional to absolute temperature over the poly
       resistor, so it runs from 14 to 30 uA over the crossings
     - The ramp takes the pump's flat reference, so its time follows R1 and not temperature
   * - With the flat current on the MIM capacitor, the lead at ss_hot and at ss_low could not both be met
     - The two corners differ only in their passives, and R times C changes by 1.62 times between them, against
       the 1.45 times that the 4 ns bound at ss_hot and the 2.09 ns need at ss_low allow
     - Gate-oxide ramp capacitor, which follows the transistors rather than the passives (1.29 times), and a lag
       pair of two L = 1 um inverters after the replica, whose gate delay is largest at ss. The leads at ss_hot
       and ss_low are now 1.23 times apart

Tuning monitor
--------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - The low edge's falling threshold read 7 mV below its tap at tt, on a slow ramp
     - The tap switches took their gates from the second stage, which rested near 0.8 V during the crossing. Neither
       switch conducted there, so the reference input floated and followed vtune through the input pair
     - The switches take their gates from the inverters after the second stage, which give CMOS levels
   * - The high edge's thresholds read 8 to 12 mV low at tt once the loads were lengthened to L = 2 um
     - A standard PMOS load takes about 1.1 V at 1 uA, which left the NMOS pair's drains 20 to 50 mV above its
       sources, in triode
     - lvt PMOS loads and second stage, which put the pair's drains about 0.5 V higher
   * - Ten mismatch samples at tt gave threshold sigmas of 7.4 to 8.9 mV and a worst edge error of 1.45 % of the
       supply, against 2 %
     - Mirror loads of 1 x 1 um (NMOS) and 2 x 1 um (PMOS), whose threshold mismatch reaches the input undivided
     - Input pairs of 8 x 1 um and loads of 2 x 2 um and 4 x 2 um
   * - With the monitor in pll, the loop bench's oscillator fit in band 11 at 1.26 V failed at tt with "out of range
       for cosh" in a varactor
     - Gmin stepping swung the monitor's high-gain stages, and on that path a varactor's voltage overflowed. A
       guess of the monitor's nodes (.nodeset) did not keep the stepping off that path once the cell was resized
     - The fit decks take the monitor as its gate load on vtune and ib, as they take the counter's load. The loop
       deck keeps the whole cell and starts it from that guess, and its operating point converged cleanly in band
       11 at 0.54, 0.9 and 1.26 V at tt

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
     - The varactor's swing was centred on the window and the band is chosen from the loaded oscillator. Band 8 now
       locks at 0.852 V with 35.4 MHz/V at ss_hot, and the run holds within 0.90 ppm
   * - Bench settle ran past its 40-minute time-out at tt and ss_hot in the whole run
     - Seven fit runs on the loop deck's top level took 80 s each at tt alone, half of it in the 135 static devices of
       freq_counter, and the settling run cost about 170 s a microsecond at trtol 1 with the counter and the lock
       window in pll
     - The counter is replaced by the load of its first stage in the fit and settling decks, the fit takes five
       runs, and the run stops once two periods hold, at trtol 7 until a period lies within 5 ppm
   * - Period errors of the settling run moved by up to 1.5 ppm from one period to the next at a 1 ns largest step
     - d_osc reads its control at an event time between analog steps and takes the last accepted step, which in the
       long low half lay up to 0.9 ns early while vtune fell by about 2.5 mV/ns
     - The divider view tracks vtune while its output is high and holds it over the low half
   * - With the hold in place, the settled periods at trtol 7 still scattered by about 1.5 ppm and never held
     - The looser tolerance in the detector, pump and filter. One ppm over a modulator period is 1 ps of phase at the
       detector
     - trtol 1 from the period after the first one within 5 ppm, and only periods run wholly at trtol 1 are held
   * - Bench settle took 31 to 33 minutes a corner inside a whole run, against a third of its 60-minute time-out
     - Every time step evaluated the counter and output buffer, which never switch in this deck, and the lock
       window's ramp and latch, whose output nothing reads, on the Sparse solver
     - KLU, the idle cells as their ports only and the lock window as its load on upb, dnb and ib, which cut the
       CPU time by a quarter at tt. The oscillator fit is now bench model's without the varactor run, seven runs in
       four rounds. ss_hot and ff_cold are still estimated above 20 minutes inside a whole run (doc/settle.md)
   * - A settling run started again in the same folder reported its periods at once, from the earlier run's files
     - Each pause waits for its marker file, and the earlier run's markers and listings were still there
     - The run clears the markers and listings of an earlier run before ngspice starts
   * - The pump's dummy node sat 183 to 347 mV below cp over the held periods (ss_hot to ff_cold), against the
       5 mV of row dummy_offset
     - In lock in fractional mode UP outlasts DN by the offset each cycle, and the DN dummy leg then sinks the pump
       current from the dummy node, which the amplifier's 30 uA output cannot source on average
     - Open: a matched copy of the offset current into the dummy node while offset_en is set

Prescaler layout
----------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - The first DRC run found MP42's diffusion too close to the n-well tap and its met1 too close to the vdd rail
     - The kit's generator centres a device on its bounding box, so a device with one gate contact sits 0.18 um
       (PMOS) or 0.155 um (NMOS) away from its origin
     - The script shifts each origin by that amount
   * - The first clean layout (2571372) divided by 5 with mc low at 2.6 GHz at ss_hot in a development run, where
       the schematic counted right up to 4.1 GHz
     - q3b and q2b crossed the whole 35 um cell, and 1.7 um columns with tracks outside the device rows put 3 to
       12 fF of wiring on the flop nodes and ck
     - 1.3 um columns, flop 3 and the q2b inverter before flop 1, tracks inside the device rows and flop 3
       mirrored (0af2f92), which counts right at 2.75 GHz at ss_hot with either modulus (doc/layout.md)
