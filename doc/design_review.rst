Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan, and
who worked concrete cases through it by hand. A second reading of the plan later added three cases
(S1 to S3), a review of the first landing added five (L1 to L5), and the later landings added
L6 to L10 and, with the model, the logic benches and the flow, M1 to M4. Every fix below is in the
design. R7 needs none, and the table gives the reason. No requirement was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Comparator kickback leaves 7 to 11 mV on the high-impedance tap at the next decision while a
       stiff reference has recovered, which moves the trip by 34 to 54 mV at the rail and makes the
       fast-mode and slow-mode trips differ by about 37 mV.
     - serious
     - The reference reaches the comparator through a replica of the string in the same rhigh
       units, with both ends on vref and the same tap switches and capacitors, so kickback and its
       residue are common mode. The trip is measured in both clock modes.
     - trip_error_33, trip_error_33_slow, trip_error_18, trip_error_18_slow (30 samples at every
       corner); mode_shift_mv printed by trip33 and trip18
   * - R2
     - Narrow rhigh units (about 2 um²) give 3.85% unit mismatch and 0.70% on the 24/116 ratio, so the
       divider alone takes 69 mV of the 75 mV budget at 3 sigma.
     - serious
     - Every unit is 2.7 um by 13.2 um (36 um²), all of one geometry, with a dummy at each end.
     - the trip rows' 30 mismatch samples
   * - R3
     - Tap settling was sized with typical resistance. At the slow corner the string and the tap
       capacitance delay the crossing past the response budget.
     - serious
     - String of about 0.8 Mohm, small tap capacitance, crossing budgeted at the slow corner.
     - reset_time at every corner, slow included
   * - R4
     - A tap switch driven from the monitored rail turns off as the rail collapses, so the tap never
       falls and reset is not asserted.
     - serious
     - The switch gates come from a cross-coupled range shifter on vrst, which keeps the chosen switch
       fully on with the rail at 0 V.
     - collapse (the project's own row, every corner) and the collapse steps of function
   * - R5
     - With vrst present and vdd absent both pull-downs of the level shifter are off and its latch can
       hold reset_n high.
     - serious
     - A vdd detector on vrst, drawing about 0.1 uA, opens a footer under both pull-downs and pulls the
       latch into reset while vdd is below about 0.86 V (tt), whatever state the latch held. A single
       weak device could not do this without costing the pull-downs their margin (design notes).
     - function (vrst first, and vdd removed with vrst present), every corner
   * - R6
     - Four fixed step phases 25 ns apart can miss the worst wait, and a step made before reset is
       released measures nothing.
     - minor
     - Step placed by construction relative to the clock edge, see S3. Every bench checks release first.
     - reset_time, response_late_phase
   * - R7
     - With the clock stopped reset_n holds its last level through any dip.
     - minor
     - None. The datasheet states that reset_n is valid only while clk runs.
     - none (documented behaviour)
   * - R8
     - The stretch arithmetic of the plan was wrong (34 + 10 mV is 44 mV).
     - minor
     - The systematic part must stay below 5 mV for the 40 mV stretch bound.
     - trip_error_33_stretch, trip_error_33_slow_stretch (printed, not gating)
   * - R9
     - One ripple bench with both ranges set the CI critical path.
     - minor
     - Split into ripple33 and ripple18.
     - CI wall time
   * - R10
     - With unequal input impedances a 2 mV step is inside the kickback residue, and an offset taken with
       stiff inputs differs from the monitor's.
     - minor
     - The decision bench feeds both inputs through equal networks of 19 rhigh units and the tap
       capacitance.
     - decision_time
   * - R11
     - The losing node of the comparator stops part-way down, so plain inverters read both sides as
       decided and reset is held with the rail at 3.3 V.
     - serious
     - The output stage switches well below an ordinary inverter's threshold, and the cross pair keeps the
       losing node above it.
     - function at every corner, decision_time, and the comparator dead-zone bench run at each corner
   * - R12
     - The whole comparator's offset is larger than the input pair's (3 mV against 2.1 mV for 8 um²).
     - serious
     - Input pair of about 16 um² per device.
     - the trip rows' 30 mismatch samples
   * - R13
     - A 50 MHz ripple locked to the 10 MHz clock never puts a supply edge inside the decision, and the
       ripple was not centred on the corner supply.
     - serious
     - Ripple centred on the corner supply, phase walked across the decision, see S2.
     - no_false_trip_33, no_false_trip_18
   * - R14
     - 2 mV applied about zero is not 2 mV of overdrive when the core has its own offset, and a sign that
       starts in its final state measures nothing.
     - minor
     - The decision bench finds the core's threshold first and starts each sign from the opposite state.
     - decision_time
   * - R15
     - Trip searches as planned would pass the CI time limit, "low decisions" invited a wrong polarity
       in the logic, and a dummy that carries current moves a tap by 68 mV.
     - serious
     - Each trip run starts its slow-mode search from its fast-mode trip, the logic counts decisions
       with below high, and dummies carry no current.
     - CI wall time and the trip rows
   * - S1
     - A rail falling from 3.3 V to just below the trip needs the tap to cover 89% of its swing, which
       takes about 260 ns at the slow corner and gives a reset after about 520 ns. No row stepped from
       the normal rail to just below the trip.
     - serious
     - cmim capacitors from vmon to the tap nodes make the string a compensated divider, and the
       reference side carries matching capacitance. The collapse bench steps from 3.3 V to 2.85 V and
       from 1.8 V to 1.57 V.
     - collapse, every corner
   * - S2
     - Ripple edges at 0 to 0.75 ns after the clock edge never fall in the later part of a slow-corner
       decision.
     - serious
     - The ripple bench runs the clock at 100.1 ns, so the 50 MHz ripple walks 0.1 ns a cycle against
       the clock edge and both of its edges cover the whole 20 ns ripple period in 200 cycles.
     - no_false_trip_33, no_false_trip_18
   * - S3
     - A tap crossing 1 ns after the clock edge can still be decided in that cycle at the slow corner,
       so the bench may never see the longest wait and can print a time about 100 ns short.
     - serious
     - The response bench places the crossing 1, 3, 5 and 8 ns after the clock edge, judges every case,
       and counts the cases in which that edge still decided above, which must be at least one.
     - reset_time, response_late_phase
   * - L1
     - The trip rows' 30 mismatch samples were drawn at tt alone, while the specification bounds the
       trip error at every corner.
     - serious
     - The six trip rows now list the three corners, so every sign-off run draws 30 samples at tt,
       slow and fast (180 trip runs).
     - trip_error_33, trip_error_33_slow, trip_error_18, trip_error_18_slow at every corner
   * - L2
     - About one trip run in forty at the slow and fast corners stopped on "timestep too small", and
       one stopped sample voids its whole row. The trip search also went on bisecting after a
       transient that had stopped.
     - serious
     - The step control did not follow the comparator's internal nodes, whose charge is below
       ngspice's default charge tolerance, and Newton diverged inside a decision. Every simulation
       runs with ``chgtol=1e-15`` (``1e-16`` up to commit 18e529d). The trip search ends at the
       first transient that stops and prints no trip figure, and every other measurement counts a
       stopped transient as a miss or prints no figure.
     - the trip rows at every corner; ``trip33_stopped.sp`` and the other ``_stopped`` cases of
       the measurement tests
   * - L3
     - Sampling slow and fast adds 120 trip runs to a sign-off run that already took 26 to 33 minutes.
     - minor
     - The replica string keeps single units only within 16 units of each tap (188 rhigh units in
       place of 236), the trip search caps its steps at a 50th of the clock period and takes 13 in
       place of 18 transients when the slow-mode trip lies inside its first bracket, the power bench caps its steps at a 200th of the slow period, and
       the two configurations run at once. The windows of the whole monitor were then shortened and
       cap their fast-mode steps at 2 ns, the decision bench's clock rests 0.95 us in place of 1.75 us,
       and the charge tolerance is ``1e-15`` (design notes, "Charge tolerance and step caps of the
       whole monitor"). The CI runs of commits 9c71fb2 and f4c9c51 took 44.8 and 42.2 minutes.
     - CI wall time (design notes, bench run times)
   * - L4
     - Only one power-up order was run. With vdd and the rail up before vrst, the comparator read two
       floating nodes and the debounce block counted its decisions, so reset was released about
       80 ns before sixteen decisions with the tap connected could have been taken.
     - serious
     - A vrst detector holds the debounce block's reset until vrst passes two hv thresholds, above the
       level at which the tap switches conduct. Five more orders, a 100 us vdd ramp and vrst rising
       under a live core are run at every corner.
     - powerup_order, powerup_vrst, powerup_vrst_live, powerup_ramp at every corner
   * - L5
     - The sense pmos of the losing side conducted into its hold device through the whole evaluation
       phase, 3.1 uA at tt and 9.8 uA at fast with 2 mV at stiff inputs.
     - minor
     - A cut pmos in series with each sense pmos, gated by the other side's output, opens once the
       winning side has risen. The evaluation current is below 0.1 uA at every corner and the losing
       output peaks below 1 mV against a driver threshold of 0.56 to 0.69 V.
     - ``benches/comparator_evaluation.sp`` at tt, slow and fast; power; decision_time
   * - L6
     - The trip search stepped the rail from up to 0.26 V above the level under test. After such a
       step and four fast-mode cycles the fast-mode trips read 1.7 mV higher than those of a rail
       stepped from 20 mV above, and 1.95 mV higher than the slow-mode trips, which points to a tap
       not yet settled.
     - minor
     - The rail now steps to each level from 20 mV above it. Fast-mode and slow-mode trips agree
       within 0.11 mV on average over ten samples at the slow corner.
     - ten samples of trip33 at slow before and after the change (design notes, trip search
       steps); trip rows at every corner
   * - L7
     - The powerup_ramp run at the slow corner stopped on "timestep too small" at 92 us in the CI
       run of commit fba79d2, and its bench printed no miss for the stopped case.
     - serious
     - The slow-mode power-up case caps its steps at 2.5 ns in place of 5 ns, and a stopped
       power-up case is measured no further and counts as a miss.
     - powerup_ramp at every corner; ``powerup_stopped.sp`` of the measurement tests
   * - L8
     - The function, collapse, response and decision measurements did not check that a transient
       reached its end: a stopped window could read as no miss, and the response bench printed the
       reset time only of the phases that reset, so a phase whose reset never came left the worst
       to the other three.
     - serious
     - Each measures a window only when its transient finished; a stopped one counts as a miss
       (function, collapse) or leaves the figure unprinted (response, decision), and the response
       bench prints the four reset times only when all four phases reset.
     - ``function_stopped.sp``, ``collapse_stopped.sp``, ``response_stopped.sp``,
       ``decision_stopped.sp`` of the measurement tests; every row of those benches
   * - L9
     - Shortened, the vrst ramp of the live-core case exposed a power-up release check that waited
       only twenty periods after vrst passed 1 V, while the vrst detector holds the debounce block
       in reset until vrst passes its trip (1.71 V at tt).
     - minor
     - The release is checked twenty periods after vrst is fully up as well, whichever is later.
     - powerup_vrst_live, powerup_order and powerup_ramp at every corner
   * - L10
     - The power bench set its 1 us period ahead of the include that sets the fast-mode period, so
       the later value held and the power row measured the monitor in fast mode.
     - minor
     - The slow-mode period is set after the include. The limit was met in both modes.
     - power at tt
   * - M1
     - The compensated divider makes the tap lead the rail (9.9 ns on a 1 V/us ramp at tt, 14.3 ns
       at slow), which a first-order lag can't represent, so a fitted time constant came out
       negative.
     - minor
     - The model bench takes a lag that is not positive as none, and the model's tap follows the
       rail at once. On fast ramps the model asserts later than the transistors by the lead times
       the slope (10 mV at 1 V/us), which the design notes state.
     - the model bench prints tap_lag33_ns and tap_lag18_ns; the divider bench at every corner
   * - M2
     - In RTL simulation an unknown decision before the first clock edge is counted towards
       release, because ``brownout == below`` is then unknown.
     - minor
     - None. The SR latch never holds an unknown level in silicon, and the count can gain at most
       one before the first decision. brownout and reset_n stay known.
     - ``tb/bod_reset_tb.sv`` in the logic bench
   * - M3
     - The kit's Liberty has its slow corner at 125 C and its fast corner at -40 C, the reverse of
       the transistor corners, and the flow's final report takes one parasitic extraction for both.
     - minor
     - None in the flow, since the kit has no other Liberty. The setup slack is 3.9 ns and the hold
       slack 0.15 ns, and the logic's transistor netlist runs at the transistor corners in every
       whole-monitor bench.
     - flow_setup_slack, flow_hold_slack; function, ripple and response at every corner
   * - M4
     - A tap placed one unit off in the string generator moves the trip by about 125 mV, but only
       the 30-sample trip rows would have caught it, late in the run.
     - serious
     - The divider bench holds both ratios at every corner within 7 mV and 4 mV of trip, and the
       planted fault ``divider_tap_one_low.patch`` checks that it fails.
     - divider_ratio_33, divider_ratio_18
