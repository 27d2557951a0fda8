Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan, and
who worked concrete cases through it by hand. A second reading of the plan later added three cases
(S1 to S3), a review of the first landing added five (L1 to L5), and the later landings added
L6 to L10 and, with the model, the logic benches and the flow, M1 to M4. A review of the signed-off
monitor, which read the netlists, ran the circuits outside their benches and read the documents,
added F1 to F12, and the change that added the slow mode's power bar and release hysteresis added
H1 to H8. Every fix below is in the design. R7, F4, F9, F10, H4 and H5 need none in the circuit
yet, and the table gives the reason. No requirement was eased for any of them.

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
     - function and decision_time at every corner in CI; the dead-zone bench at tt, slow and fast on
       the present comparator (make blocks and its slow and fast run, circuits of commit bb807db,
       design notes, "Records on the present circuits"), outside CI
   * - R12
     - The whole comparator's offset is larger than the input pair's (3 mV against 2.1 mV for 8 um²).
     - serious
     - Input pair of about 16 um² per device (32 um² since the stretch attempts).
     - the trip rows' 30 mismatch samples at every corner in CI, on the extracted core of the present
       comparator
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
     - powerup_order, powerup_vrst, powerup_vrst_live, powerup_ramp at every corner in CI, on the
       whole monitor with the extracted core; the detector's own trip in vrst_detector and
       vrst_release (F4)
   * - L5
     - The sense pmos of the losing side conducted into its hold device through the whole evaluation
       phase, 3.1 uA at tt and 9.8 uA at fast with 2 mV at stiff inputs.
     - minor
     - A cut pmos in series with each sense pmos, gated by the other side's output, opens once the
       winning side has risen. The evaluation current is below 0.1 uA at every corner and the losing
       output peaks below 1 mV against a driver threshold of 0.56 to 0.69 V.
     - ``benches/comparator_evaluation.sp`` at tt, slow and fast on the present comparator (make blocks
       and its slow and fast run, circuits of commit bb807db), outside CI; power and decision_time
       in CI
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
     - The slow-mode period is set after the include. The limit was met in both modes. The bench
       prints its clock period, held by a row (F6).
     - power and power_clock_period at tt in CI, on the whole monitor with the extracted core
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
   * - F1
     - range18 between about 0.85 and 1.30 V with the rail at 3.3 V: the pull-down fed by range18
       and the one fed by its inverted copy both beat the weak range latch, all four tap switches
       open, vtap and vrefc float and the comparator reads above whatever the rail does. The
       inverter draws 21 to 34 uA from the rail at those levels.
     - serious
     - range18 is compared with the rail by a current comparator on vmon whose thresholds are
       fixed fractions of one tail, its two outputs hold each other low, and each pulls one side of
       the range latch on vrst through a current-limited copy of the reference. The latch's two
       sides are complementary, so exactly one switch pair conducts.
     - range_pairs_min, range_pairs_max, range_rail_current and range_gate at every corner; the
       range sweep at the four crossings (design notes, "Range pin at a mid level")
   * - F2
     - A pin held at a fixed mid level chose the 1.8 V range once the rail sagged, because the
       inverter's threshold followed vmon, so a 3.3 V system could release reset near 1.7 V.
     - serious
     - The 1.8 V range is taken only with range18 within 0.11 to 0.26 V of the rail, and any lower
       level selects the 3.3 V range, the higher trip.
     - range_margin, range_hold_margin, rail_sag (range18 at 0.6, 0.9, 1.2 and 1.5 V, rail sagged
       to 2.0 V) and rail_sag_control at every corner; range_ramp
   * - F3
     - The comparator trusts vref. With vref low every decision reads above, so sixteen decisions
       release reset whatever the rail does (vref rising over 10 us after por_n, rail 400 mV below
       the trip, tt).
     - serious
     - A reference-loss detector (bod_vref_detector, tens of nA) enters the debounce block's reset
       gate with por_n and the vrst detector, so reset is held and asserted while vref is absent or
       far low. The datasheet asks that por_n stay low until vref has settled within ±9 mV.
     - vref_held, vref_lost and the vref_detector rows at every corner; the detector's level at
       the crossings
   * - F4
     - The vrst detector lets the debounce block count once vrst passes two hv thresholds (1.15 to
       2.28 V over the corners and crossings), so on a slow vrst ramp reset_n is released into a
       domain far below its 3.0 V floor, while the datasheet said reset_n is low until vrst is up.
     - medium
     - None in the circuit. The detector only has to see the tap switches conduct before decisions
       are counted. The datasheet gives its trip as min/typ/max, the sixteen decisions after it as a
       separate lag, and the rule that the always-on domain needs its own power-on reset below
       that level.
     - vrst_detector_rise, vrst_detector_fall, vrst_detector_switch and vrst_release (vrst 30 mV
       either side of the trip) at every corner; the detector bench at the crossings
   * - F5
     - The measurement runner printed "ngspice failed" and went on, so every case whose answer is
       ``absent`` passed when its deck did not run (17 cases with ngspice missing from PATH), and
       six decks that stop by design printed that message in every run.
     - serious
     - Every case deck ends with ``deck_end.inc``, each deck must print ``deck_end`` and end with
       the exit status that ``expected.txt`` gives (1 for the decks that stop by design), and an
       ``absent`` case passes only for a deck that reached its end.
     - ``tests/run_measure.tcl`` in CI; with ngspice removed from PATH it printed 0 passed and every
       case failed
   * - F6
     - The power bench ran the fast clock for several landings and its row still passed.
     - minor
     - The bench prints the clock period between two rising edges in its window, and a project row
       holds it to slow mode's 1 us.
     - power_clock_period at tt; ``power_fast_clock.sp``, ``power_double_period.sp`` and
       ``power_no_clock.sp`` of the measurement tests
   * - F7
     - The planted detector fault made the detector never release, on a bench where por_n already
       holds the logic until vrst is up, so it could not show what the detector is for.
     - minor
     - A second fault, ``detector_gate_on_vrst.patch``, puts the sense device's gate on vrst, so the
       detector trips at one hv threshold, below the tap switches' turn-on. The first fault is kept.
     - the fault against vrst_release; ``detector_wrong_tap.patch`` against powerup_vrst
   * - F8
     - The block benches' records (dead zone, evaluation current, crossings) predated the
       comparator of the stretch attempts, which changed every device they describe.
     - minor
     - ``make blocks`` and ``make crossings`` were run again on the present circuits, and R11, R12,
       L4, L5 and L10 name what was run on which circuit.
     - the records in the design notes ("Block benches and the crossings of the ranges")
   * - F9
     - The specification bounds the response in fast mode only. In slow mode the monitor asserts
       1.5 to 2.5 us after the rail crosses the trip, and a dip of a few microseconds can pass
       unseen.
     - minor
     - None in the circuit. Every response figure in the datasheet names its mode, and slow mode's
       1.5 to 2.5 us is given.
     - ``make model-phases`` (model, 100 clock phases in each mode); reset_time in fast mode at
       every corner
   * - F10
     - With clk stopped the monitor holds its last decision and cannot assert reset, whatever the
       rail does.
     - minor
     - None. A clock monitor is outside this block. The datasheet states that reset_n is valid only
       while clk runs and that a system that stops the clock must hold its own reset.
     - none (documented behaviour)
   * - F11
     - CI took 72 minutes on a clean clone on another machine of the same kind, against 44 to 46
       minutes in the recorded runs, and every later step adds benches.
     - medium
     - The trip search starts from a narrower bracket on the same grid, and function, collapse,
       response and three power-up benches run the debounce block's inner cells as XSPICE gates
       with its boundary cells as transistors. The new benches run on block decks. The search then
       alters the rail's source in place of reading the deck again, and the benches with gates
       keep ngspice's step control at a trtol of 7. The spec group still takes about 300
       core-minutes against the bar of 200, which stays open.
     - the bench-time tables of the design notes, from the CI runs of b7d9cf0, a2cffb6 and 9cc5974
   * - F12
     - Under mismatch, at a 1.0 V rail with range18 at the rail, one of 30 samples turned the range
       latch over within 9 us, and for part of that time neither switch pair conducted.
     - medium
     - A rail detector holds both comparator outputs low below about 1.3 V of rail (1.1 to 1.5 V
       over the corners), where the comparator's tail is starved, so the latch is never pulled
       there. Over 30 samples at tt every sample showed exactly one pair conducting and the chosen
       gate at vrst.
     - range_sweep with 30 samples at tt, outside CI (design notes, "Range pin at a mid level");
       range rows at every corner
   * - H1
     - The 0.8 Mohm string takes about 13 uW of the 17.8 uW drawn in slow mode, for one decision a
       microsecond, so the slow mode cannot reach 8 uW, and one of its 116 units moves the 3.3 V
       trip by 126 mV, too coarse for a release step.
     - serious
     - The string is 116 units of 18 kohm (2.1 Mohm, 1.6 uA at 3.3 V) in the same area, with unit
       24 made of two parallel pairs in series for a release tap half a unit below the 3.3 V trip
       tap. The range stage runs on a third of its reference current.
     - power_slow_mode (at most 8 uW at tt); divider_ratio_33, divider_ratio_18
   * - H2
     - At 2.6 times the tap resistance the replica repeated too little of the string, which left
       0.22 mV of kick residue on the 1.8 V tap and moved its nominal fast-mode trip by about 3 mV.
       Load compensation halved to take away the tap's 15 ns lead on a ramp left the tap so slow
       after a 450 mV fall that the collapse case to 50 mV below the trip missed 400 ns at every
       corner.
     - serious
     - The replica repeats the string unit for unit from node 4 to node 76, and the load
       compensation keeps its first sizes (51 fF and 115 fF).
     - collapse, trip rows in both modes (every corner); divider (tap lag); divider_kickback block
       bench
   * - H3
     - A release select that fails leaves the monitor without hysteresis, or reading the release tap
       whatever reset does, which moves the falling trip by the hysteresis.
     - serious
     - release is hyst high and reset_n low, made in the vrst domain, and the tap and the replica
       move through the same two series switches.
     - hysteresis_33, hysteresis_18, hysteresis_fall_shift_33, hysteresis_fall_shift_18 (every
       corner; the 3.3 V range's shift misses at slow and stands in signoff/pending); logic_bench
       (the model's testbench with hyst high and low)
   * - H4
     - When reset is released with hyst high, the comparator's gate charge moves from the release
       tap to the trip tap and the tap takes about 2 us to settle, so a rail falling within that
       time trips up to about 10 mV early.
     - minor
     - None. The early trip errs toward reset. The hysteresis rows judge the trip 2 us after the
       release, and the datasheet states the window.
     - hysteresis benches (the first cut stepped 200 ns after the release and read the early trip)
   * - H5
     - After a rail fall of 130 mV the tap settles over about 2 us, and a trip read 0.8 us later lay
       9.4 mV below the settled trip at tt, on the late side (half the load compensation; 8.4 mV
       with the first sizes).
     - medium
     - None yet beyond the first sizes of the load compensation. The trip rows step 20 mV, and the
       response and collapse rows, which fall 100 mV and more, are met at every corner.
     - response, collapse (every corner); the item stands in signoff/pending
   * - H6
     - A hyst pin left open or at a mid level could leave both release switches of a range off, and
       the comparator would read a floating tap.
     - serious
     - The two switches take complementary gates from one hv inverter, so one is at least half on
       at any hyst level, and a copy of the range reference pulls an open hyst low.
     - release_select block bench (hyst swept with reset asserted, three corners and four
       crossings, outside CI)
   * - H7
     - A rail resting a few mV above the trip is asserted again and again by noise, each time for
       sixteen decisions.
     - medium
     - hyst high holds reset after one assertion until the rail has risen by the hysteresis. The
       datasheet gives the noise band above the trip, from the noise estimate.
     - ``make noise`` and ``benches/noise_band.tcl`` (estimate, outside CI); tests/test_noise_band.tcl
   * - H8
     - With its tail cut to a third for the slow mode's power, the range stage took 2.3 us to
       change range after range18 stepped to the rail, where the function bench allows about
       0.85 us, and a longer latch pmos slowed its own flip about nine times.
     - medium
     - The reference is a third and the tail half of before, and each latch pull-up is a short
       pmos under a long always-on one. The least take margin falls to 0.034 V at cold, which the
       datasheet states.
     - function, range_sweep, range_ramp, rail_sag (every corner); range_sweep and rail_sag block
       benches at the four crossings
   * - D1
     - Datasheet and README overstated the 1.8 V range's power-up release, the range18 levels
       held still and the vdd level of reset, and omitted the model's por_n start.
     - minor
     - Those rows and sentences now state their conditions.
     - documents only
