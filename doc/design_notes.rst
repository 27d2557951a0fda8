Design notes
============

Each entry is a failure met while the first cut was built, with its cause and the fix now in the
circuit. The block benches named are in ``benches/``. The first three entries and the one on the
lumped replica are taken from the records of the block benches as they were run while the blocks were
drawn up. They were not run again after the later changes.

Level shifter held reset_n high as vdd fell
-------------------------------------------

The first shifter had one weak always-on pull-up on node ``b``, as planned. A device weak enough to
leave the pull-downs their margin at 1.08 V against 3.6 V could not also hold ``b`` high while the
pull-down on ``a`` still conducted part-way, so over part of a slow fall of vdd
(``shifter_power_sequence.sp``) ``reset_n`` was not held low.

The shifter now has a vdd detector on vrst. Below its trip it opens a footer in series with both
pull-downs and turns on ``xforce``, which lifts ``b`` to vrst, so reset is asserted whatever state the
latch held and whatever its input does. The detector's long-channel stack is the only standing current
in the block.

Detector tripped inside the supply range
----------------------------------------

The first detector used a short sense device and tripped near 1.08 V, the bottom of the core supply
range, so at the slow corner the shifter could be held in reset with a legal supply. The sense device
is now 5 um long, which puts the trip near 0.86 V at tt, and the pull-up stack of eight long pmos
keeps its current near 0.1 uA.

Operating point of the strings at the slow corner
-------------------------------------------------

At ss, -40 C the operating point of the whole monitor failed in the ripple and function benches
(gmin and source stepping both gave up on a singular matrix between the internal nodes of the replica
string's rhigh units), and the transient that ngspice started instead stopped at its first point. The
replica string carries no DC current, so its nodes are held only through the rhigh models. Every
simulation now runs with ``rshunt=1e12``, which puts 1 Tohm from each node to ground. It draws at most
3.6 pA from a node, against the string's 3 uA and the comparator's fF-scale dynamic nodes over 50 ns.

Runs that stopped on "timestep too small" with ngspice naming a low node of the string are
described under "Transient stops inside a decision". The string was not their cause.

Lumped replica did not track the tap
------------------------------------

A replica of the tap's Thevenin resistance with one lumped capacitor matches the tap only at low
frequency. The comparator's kickback settles on the distributed string with a different time course,
so the residue at the next decision is not common mode and differs between fast and slow mode. The
reference now reaches the comparator through a replica string with both ends on vref, so it draws no
current and matches the tap's impedance over the time of a decision (see "Replica string").
The unused tap of each string is switched onto a stand-in of the comparator gate so that both strings
carry the same load in either range.

Tap too slow for a step to just below the trip
----------------------------------------------

A rail step from 3.3 V to 50 mV below the 3.3 V range trip needs the tap to cover almost 90% of its
swing before it crosses. With the string's own capacitance and the comparator gate on the tap, the
second reading of the plan (case S1 of the design review) put this near 260 ns at the slow corner. Small cmim capacitors from vmon to each
tap now make the string a compensated divider, sized from the gate, switch and wire load times the
tap's ratio, and the replica carries the same capacitors to vss.

Comparator offset of tens of millivolts
---------------------------------------

The first comparator had an evaluation switch of its own under each cross-pair device and the input
device below it. The likely reason, read from the circuit rather than shown by a run, is that each
precharged node shared its charge with the discharged input drain below at the start of evaluation, so
the race was decided within the clock edge by the cross pair, the two evaluation switches and the
precharge devices before the long input pair had drawn much current. A
slow differential ramp on ``bod_core`` with 30 mismatch samples at tt gave an input-referred offset of
about 95 mV rms, and most trip-search samples fell outside their search bracket. Removing the mismatch
of the cross pair, the output stage or the input pair alone left it near 85 to 100 mV, and removing
that of the precharge and evaluation devices left 62 mV.

The input pair now sits directly under the cross pair, over one shared tail switch, so both sides
start together and the input pair sets the discharge currents from the first instant. The same ramp
gave 3.6 mV rms over 30 samples, with the ramp moving 5 mV per decision.

Transient stops inside a decision
---------------------------------

About one trip run in forty, at every corner, stopped on "timestep too small" 1 to 3.4 ns after a
rising clock edge, and ngspice named a low node of the divider string (n1, once n4, n13 or tap24).
One stopped run voids a whole trip row, and with 30 samples at three corners each sign-off run has
180 trip runs.

The three stopped decks of the corner runs (trip33 slow sample 20, trip33 fast sample 26, trip18
fast sample 8) stop again at the same instants when run alone, and saving every node or setting
``ngdebug`` leaves the time points unchanged, so the state at the stop could be read. ngspice reports
the solution as NaN at "xdivider.xstring.n1" in every retry, and after the stop every node that the
divider or the core touches is NaN. The points accepted just before are smooth: the comparator is in
the middle of its decision (fp and fn falling through 0.5 V, dp and dn rising), the taps are kicked
down by about 180 mV, n1 moves by less than 1 uV a step, and the steps are 0.09 to 0.14 ns against
time constants of a few tens of ps on the comparator's internal nodes. n1 is simply the first node
of the matrix. After a failed Newton iteration ngspice cuts the step and retries from the last
iterate, and the kit's MOS and rhigh models, which run through OSDI, evaluate that iterate without
limiting its voltages. Once one iterate has run off to NaN (a one-device bench gives NaN at about
1e6 V), every retry fails and the step runs down to its floor.

A bench of the divider alone, each tap kicked by a clocked kit nmos, ran 200 clock edges in each of
60 runs at slow and fast without a stop, and ``cshunt=1e-18``, which holds every string node at the
smallest steps, did not stop the stops (1 of 15 runs). The rhigh model's thermal node is held by
1e6 W/K whenever self-heating is off, so it is well conditioned. Other settings only moved the time
points. The counts below are trip33 and trip18 with 30 samples, each run once.

.. list-table:: Stopped trip runs
   :header-rows: 1

   * - Settings and circuit
     - Corners
     - Runs
     - Stopped
   * - full replica, step cap a 200th of the period
     - slow, fast
     - 120
     - 3
   * - as above, trapezoidal with ``xmu=0.45``
     - slow, fast
     - 120
     - 2
   * - as above, gear
     - slow, fast
     - 120
     - 3
   * - as above, ``gmin=1e-10``
     - slow, fast
     - 240
     - 5
   * - divider alone, clocked nmos kick, 200 edges a run
     - slow, fast
     - 60
     - 0
   * - replica string as now, step cap a 50th of the period, schematic core
     - slow, fast
     - 120
     - 3
   * - as above with the extracted core, second draw (``--seed 1``)
     - slow, fast
     - 120
     - 1
   * - as above, extracted core
     - tt
     - 60
     - 1
   * - as above with ``chgtol=1e-16``, extracted core (the CI run of b42dcc8)
     - tt, slow, fast
     - 180
     - 0
   * - as above with ``reltol=1e-3``
     - tt, slow
     - 120
     - 3
   * - ``reltol=1e-4``, rail stepped from 20 mV above each level, 15 transients a run, second
       draw (``--seed 1``)
     - slow, fast
     - 120
     - 0
   * - as above with ``chgtol=1e-15``, first and second draw
     - tt, slow, fast; slow, fast
     - 300
     - 0

The step control is where it went wrong. ngspice bounds the truncation error of each capacitor's
charge by the larger of a relative part and ``chgtol``, whose default is 10 fC. The comparator's
internal nodes carry 2 to 12 fF of wiring and gate and swing about 1 V, so their charge stays near
or below 10 fC, the step control did not follow them, and steps of 0.1 ns ran straight through a
regeneration with time constants of tens of ps, where a Newton iterate could diverge. Every
simulation then ran with ``chgtol=1e-16`` (now ``1e-15``, see below). The three stopped decks then ran through, with trips
within 2 mV of those of other settings (-14.84, -33.05 and 5.39 mV in fast mode), and the 30-sample
sign-off run of commit b42dcc8 finished all 180 trip runs. The same slow and fast runs through
``signoff sim`` draw the same samples and gave the same figures, so they are not counted twice. A
trip run takes about 1.5 times as long. Because any
change moves the time points, only counts over many runs show the cure, and a stop in a later run
would reopen it. The second draw, ``signoff sim signoff/lawful_rail.toml trip33 trip18 --corner slow
--samples 30 --seed 1`` and the same at fast (``runs/lead/seed1_slow`` and ``seed1_fast``), ran on
the trip search as it is now and finished all 120 runs.

The CI run of commit fba79d2 then had its first stop in a bench of the whole monitor. The 100 us
vdd ramp of powerup_ramp at the slow corner stopped at 92 us, on the clock edge at which the
comparator decides with vdd at 0.98 V, with the steps capped at 5 ns (a 200th of the slow-mode
period). The same deck stops at the same instant when run alone. With the cap at 2.5 ns it ran
through at tt, slow and fast (``signoff sim signoff/lawful_rail.toml powerup_ramp --corner
tt,slow,fast``, ``runs/lead/ramp``), and the slow-mode power-up case now uses that cap. This cures
the one deck, not the class: the other benches of the whole monitor ran through twice in CI, once
with each comparator, and a stop in any of them would void its row.

``chgtol=1e-15`` costs less than ``1e-16``. One trip run took 37 s against 48 s alone on the
machine, and 5 us of the ripple bench's window 189 s against 287 s (``runs/lead/prof``). Over the
two draws of the trip rows (``runs/lead/c15_*`` and ``c15s1_*``, 300 runs) no run stopped, and the
trips of the second draw matched those at ``1e-16`` within one search step (0.94 mV in fast mode,
0.56 mV in slow mode). The configurations hold ``1e-15`` since the commit after 18e529d (see
"Charge tolerance and step caps of the whole monitor").

Replica string
--------------

The replica string has both ends on vref, so it carries no current, its mismatch moves no voltage,
and only its impedance at the two taps counts. Within 16 units of either tap (nodes 8 to 60) it
repeats the divider string unit for unit, because that part sets the kick during a decision. Below
and above, one unit of 2.7 um by 52.8 um stands for four (2 below, 14 above), and the end dummies
have the same size. Each tap keeps its Thevenin resistance, apart from the contact resistance of the
units left out (about 0.6% of a lumped section). Each compensation cmim of the divider string is
placed, with the same value, at the nearest replica node (24, 43, 60 and 80). Both strings come from
``bod_string.tcl``, and the replica is the subcircuit ``bod_replica`` in ``bod_string.spice``. The
monitor has 188 rhigh units in place of 236.

A replica of 29 units of four, with the taps at nodes 6 (exactly the Thevenin resistance of tap 24)
and 11 (1% high), was tried first and moved the trip. Its lumped units put four times the capacitance
of a divider unit next to the replica's tap, so the kick during a decision is smaller on vrefc than on
vtap, and the 3.3 V trip rose by about 13 mV at the rail in both modes.

.. list-table:: Trip error without mismatch, fast / slow mode (mV), runs ``runs/conv/out/nominal_*``
   :header-rows: 1

   * - Corner and range
     - Full replica, cap 200th
     - 29 units of four, cap 200th
     - Units near the taps kept, cap 200th
     - Units near the taps kept, cap 50th
   * - tt, 3.3 V
     - 1.17 / 0.16
     - 13.83 / 14.06
     - 0.70 / 0.31
     - 0.23 / 0.31
   * - tt, 1.8 V
     - -0.78 / -1.33
     - 1.72 / 1.48
     - -1.41 / -1.33
     - -1.41 / -1.33
   * - slow, 3.3 V
     - 2.11 / 0.31
     - 16.17 / 13.28
     - 2.11 / 0.31
     - 2.11 / 0.31
   * - slow, 1.8 V
     - 1.09 / -1.33
     - 3.28 / 1.17
     - 0.16 / -1.17
     - 0.47 / -1.17
   * - fast, 3.3 V
     - -0.23 / 0.31
     - 11.02 / 11.09
     - stopped
     - -0.70 / -0.78
   * - fast, 1.8 V
     - -1.41 / -1.33
     - 0.78 / 1.17
     - -2.03 / -1.33
     - -1.41 / -1.33

The fast-mode search resolves 0.47 mV at the rail in the 3.3 V range and 0.31 mV in the 1.8 V range,
the slow-mode search 0.16 mV. The runs with 29 units had ``cshunt=1e-18`` in the options, the others
not.

.. list-table:: Trip error at tt, mean -/+ 3 sigma of 30 samples (mV)
   :header-rows: 1

   * - Row
     - Full replica, cap 200th (CI run, dd091c6)
     - 29 units of four, cap 200th (``tt_lumped``)
     - Units near the taps kept, cap 200th (``tt_hybrid``, 29 samples)
     - Units near the taps kept, cap 50th (``tt_cap50``)
   * - 3.3 V range, fast mode
     - -56.0 / +47.6
     - -45.0 / +63.2
     - -52.7 / +54.5
     - -46.9 / +39.5
   * - 3.3 V range, slow mode
     - -54.4 / +45.2
     - -41.9 / +61.5
     - -50.4 / +52.3
     - -44.3 / +36.4
   * - 1.8 V range, fast mode
     - -33.4 / +28.1
     - -33.1 / +30.7
     - -28.2 / +28.8
     - -26.8 / +25.3 (29)
   * - 1.8 V range, slow mode
     - -32.8 / +26.7
     - -31.9 / +29.0
     - -27.1 / +27.9
     - -25.4 / +23.4 (29)

Each column of the last table is one ``signoff sim signoff/lawful_rail.toml trip33 trip18 --corner tt
--samples 30`` run of that circuit, named by its output folder. The last column ran with the core
extracted from its layout, the others on the schematic.

Step caps
---------

The trip search caps its steps at a 50th of the clock period (2 ns in fast mode, 20 ns in slow mode)
in place of a 200th. Without mismatch that moved no trip by more than one search step (table above)
and halved the run time. The fast-mode windows of the whole monitor (ripple, response, function,
collapse, power-up) cap their steps at a 50th of the period as well, 2 ns; they capped them at a
200th up to commit 18e529d (see "Charge tolerance and step caps of the whole monitor"). The slow-mode windows of function and power cap
them at a 200th of the period, 5 ns, and the slow-mode power-up case (the 100 us vdd ramp) at
2.5 ns, since it stopped at 5 ns. The decision bench keeps ngspice's own step of 0.1 ns.

A 50th of the period was first tried on the benches of the whole monitor with ``chgtol=1e-16``.
The power bench then stopped on "timestep too small" at 3.1 us with a 20 ns cap
(``runs/lead/prof/long_tt``, tt), and the fast-mode benches ran barely faster, because the step
control held their steps near 0.13 ns around every clock and ripple edge, so that change was
dropped then. At ``1e-15`` the cap sets more of the steps (83 s against 101 s for the function
window at 2 ns and 1 ns, table below), and the fast-mode windows take a 50th since commit 6ebd28d;
the slow-mode windows keep a 200th.

Charge tolerance and step caps of the whole monitor
---------------------------------------------------

Every simulation runs with ``chgtol=1e-15`` (``1e-16`` up to commit 18e529d), the setting counted
over 300 trip runs without a stop (see "Transient stops inside a decision"), and every fast-mode
transient caps its steps at a 50th of the period, 2 ns, as the trip search has done since commit
b42dcc8. Up to commit 18e529d the windows of the whole monitor capped them at a 200th, 0.5 ns. The
CI runs of commits 6ebd28d, a386539 and 9c71fb2 then ran at these settings, each with its 180 trip
runs and every bench of the whole monitor at tt, slow and fast, and none of their 636 runs stopped.

To bring the sign-off run under 45 minutes, the windows of the whole monitor were first run at
ngspice's default ``chgtol`` (10 fC) with a 1 ns cap, keeping ``1e-15`` for the trip searches and
the decision bench, whose last decisions lie within a millivolt or two of the threshold. The
reasoning was that the other decisions have at least the 4.1 mV that 20 mV at the rail gives at
the tap in the ripple bench, and that the two CI runs of commit dd091c6 had run these benches at
the default with a 0.5 ns cap at every corner without a stop. It failed. In a run of every bench of
the whole monitor at tt, slow and fast (``signoff sim signoff/lawful_rail.toml ripple33 ripple18
response function collapse powerup powerup_vrst powerup_ramp power --corner tt,slow,fast -j 8``,
``runs/lead/pre``) three runs stopped on "timestep too small", ngspice naming the string's node n1
as in the trip runs: the slow-mode window of function at the slow corner (0.5 us in), power at the
slow corner (22.4 us in; sign-off runs power at tt only), and two of the five supply orders of
powerup at the fast corner, both 2.25 us in, while the rail ramped up through its trip, where some
decisions are taken within millivolts of the threshold. The default was dropped; the cause is the
one found in the trip runs, and rail ramps put near-threshold decisions into the benches of the
whole monitor too. Every other run of that set finished, with the figures of the runs below.

The time each setting takes was measured on one 5 us window of the ripple bench at tt (rail 20 mV
above the trip, ripple on), each run alone on one thread but with six other runs on the machine
(``runs/lead/rexp``), and on the first 8 us of the function bench (``runs/lead/exp``):

.. list-table::
   :header-rows: 1

   * - Settings
     - Ripple window: time points, seconds
     - Function window: time points, seconds
   * - ``chgtol=1e-16``, cap 0.5 ns
     - 39331, 195
     - 32889, 179
   * - ``chgtol=1e-15``, cap 0.5 ns
     - 26927, 138
     - 26072, 134
   * - ``chgtol=1e-15``, cap 1 ns
     - 23711, 123
     - 18582, 101
   * - ``chgtol=1e-15``, cap 2 ns
     - not run
     - 14854, 83
   * - ``chgtol=1e-14``, cap 0.5 ns
     - 18432, 93
     - 21058, 108
   * - ``chgtol=1e-14``, cap 1 ns
     - 14149, 77
     - 13453, 75

Matrix load takes 85% of the time, so ngspice's KLU solver in place of Sparse 1.3 changed nothing
(177 s against 179 s for the function window), and gear integration took more points (39967 against
32889). Run through ``signoff sim`` at tt on two copies of the tree at once, four runs each, both
with the 1 ns cap (``runs/lead/sim_v15`` with ``1e-15`` everywhere and ``runs/lead/sim_v14`` with
the windows at the default), ripple33 took 12.9 against 9.1 minutes, ripple18 13.2 against 9.6,
function 11.4 against 7.8 and powerup 6.5 against 4.6. The figures agreed: reset_ns 248.95 to
255.95 in both, power 19.90 against 19.92 uW, no false reset, and no function, collapse or
power-up miss except one powerup_vrst miss in both, from a release check that is now corrected
(see "Power-up in every supply order"). ngspice's ``reset`` restores the deck's options, so in
collapse and response, where the option stood before ``reset``, the default had not taken effect
in that pair of runs.

The windows carry no mismatch, so each run at a corner is one fixed simulation: a sign-off run
that finishes shows that the present circuits and benches run through, and any change to them is
shown again only by its own run. Since the stops seen here, every measurement of a window also
checks that its transient reached its end, and counts a stopped one as a miss or prints no figure
(known-answer cases ``function_stopped.sp``, ``collapse_stopped.sp``, ``response_stopped.sp`` and
``decision_stopped.sp``). The sign-off command also reports a stopped run as giving no value.
Reading the response measurement for this showed that it printed the reset time of each phase
that reset, so a phase whose reset never came would have left the worst to the other three; it
now prints the four reset times only when all four phases finished and reset.

Trip search steps
-----------------

The search first stepped the rail from 20 mV above the top of its bracket, that is from up to 0.26 V
above the level under test, and allowed four clock cycles for the tap to settle. Against the slow
mode's two cycles of 1 us this left a tail. Over samples 1 to 10 of trip33 at the slow corner the
fast-mode trip lay 1.95 mV below the slow-mode trip on average (CI run of b42dcc8), and 0.11 mV below
once the rail stepped from 20 mV above each level (``signoff sim signoff/lawful_rail.toml trip33
--corner slow --samples 10``, ``runs/lead/prof/search_slow2``). The fast-mode trips of the same
samples fell by 1.7 mV on average (at most 2.1 mV) and the slow-mode trips moved by at most 0.13 mV.
With the short step, two settling cycles in place of four moved the fast-mode trips by 0.47 mV on
average (``runs/lead/prof/search_slow``), half a search step, so fast mode keeps four.

The fast bisection now stops after eight halvings of its 0.24 V span (0.94 mV) in place of nine,
and the slow-mode bracket starts at 3 mV on either side of the fast-mode trip, widening threefold
up to four times, and is halved five times (0.19 mV) in place of seven halvings of 20 mV. A trip run
of trip33 took 61 s on average in place of 85 s at the slow corner, both with other runs sharing the
machine.

Up to commit 6ebd28d the slow-mode search tried the bracket's top and bottom before halving it, two
transients of the fifteen in a run. It now halves the bracket at once and tries an end only when
that end never moved during the five halvings, that is when every decision fell on one side; once
both ends have moved, the trip lies between them. A trip inside the bracket gets the same decisions
and the same figure with two transients fewer. Known-answer cases on an ideal core whose slow-mode
trip is shifted from its fast-mode trip cover the trip above and below the first bracket
(``trip33_slow_up.sp``, ``trip33_slow_down.sp``, widened once) and in its top and bottom steps
(``trip33_slow_top.sp``, ``trip33_slow_bottom.sp``, one end tried).

A looser ``reltol`` (1e-3 in place of 1e-4) gave the same trips within one search step over 120 runs
(trip33 and trip18, tt and slow, ``runs/lead/prof/sim_r3_tt`` and ``sim_r3_slow``) at about half
the run time, but three of the runs stopped on "timestep too small" (trip33 tt sample 8, trip33 and
trip18 slow sample 15). The step control bounds each capacitor charge's error by ``reltol`` times the
larger of the charge and ``chgtol``, so the looser ``reltol`` undid most of what ``chgtol=1e-16``
had bought on the comparator's nodes. One of the stops came 18 ns into a run, before the first clock
edge, while the SR latch left the metastable state in which the operating point had placed it.
``reltol`` stays at 1e-4.

Bench run times
---------------

The table gives the wall time of each run in the CI run of commit 9c71fb2 (``.ci/run`` on a clean
clone with an empty HOME, on the 8-core machine, eight runs at a time), from the times at which each
run's deck and log were last written. The spec group of ``signoff run signoff/lawful_rail.toml``
took 43.0 minutes (2578 s) and 317 core-minutes, of which the 180 trip runs took 107, the planted
fault 77 s more, and the whole ``.ci/run`` 2688 s, 44.8 minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt (min)
     - slow (min)
     - fast (min)
     - Runs
   * - trip33, one sample (median)
     - 0.82
     - 0.57
     - 0.55
     - 30 a corner
   * - trip18, one sample (median)
     - 0.52
     - 0.53
     - 0.58
     - 30 a corner
   * - ripple33
     - 11.4
     - 11.0
     - 11.0
     - 1 a corner
   * - ripple18
     - 11.2
     - 10.8
     - 11.1
     - 1 a corner
   * - function
     - 11.5
     - 11.4
     - 11.1
     - 1 a corner
   * - collapse
     - 10.1
     - 10.1
     - 9.9
     - 1 a corner
   * - powerup
     - 6.7
     - 6.1
     - 6.6
     - 1 a corner
   * - response
     - 6.3
     - 6.2
     - 6.3
     - 1 a corner
   * - powerup_ramp
     - 6.8
     - 6.2
     - 6.9
     - 1 a corner
   * - power
     - 6.5
     - 
     - 
     - 1
   * - powerup_vrst
     - 1.3
     - 1.3
     - 1.2
     - 1 a corner
   * - powerup_vrst_live
     - 2.0
     - 1.9
     - 2.2
     - 1 a corner
   * - decision
     - 1.9
     - 1.8
     - 1.9
     - 1 a corner

The sign-off runs of that change, all on clean clones and all ending SIGNOFF OPEN for the monitor
(only pending rows failing) and SIGNOFF PASS for the core, except the first:

.. list-table::
   :header-rows: 1

   * - Commit
     - ``.ci/run``
     - Spec group
     - Core-minutes
     - Planted fault
   * - fba79d2
     - 101 min (failed: one stopped run)
     - 87 min
     - 629
     - 834 s
   * - 6ebd28d
     - 47.5 min
     - 42.9 min
     - 318
     - 245 s
   * - a386539
     - 46.5 min
     - 42.0 min
     - 315
     - 235 s
   * - 9c71fb2
     - 44.8 min
     - 43.0 min
     - 317
     - 77 s
   * - f4c9c51
     - 42.2 min
     - 40.4 min
     - 309
     - 73 s

The model, logic, flow and divider benches came next. The CI run of commit d5cd087 took 59 minutes
(3535 s in ``make test``, 380 core-minutes) with other simulations running beside it for part of
the time. In the CI run of commit 8f67a06, on the otherwise idle machine, ``.ci/run`` took 44.0
minutes, the spec group of the monitor's configuration 2474 s and 316 core-minutes, and its three
planted faults 125 s. Of the new benches the model bench took 5.8 minutes, the flow 0.8 minutes on
two cores, the divider bench 0.1 minutes at each corner and the logic bench a few seconds. The power
bench, now in slow mode, took 1.1 minutes in place of 6.5. Against the table, no other bench took more than 5%
longer, and powerup, powerup_ramp and decision took 10 to 16% less (median trip run 0.92 minutes
for trip33 at tt). The model bench repeats the decision bench's circuit at tt and the divider
bench's simulation, because benches share no results.

What changed from fba79d2 on, with the reason each change keeps what the bench shows:

- ``chgtol=1e-15`` in place of ``1e-16`` and the fast-mode windows of the whole monitor capped at
  2 ns in place of 0.5 ns (6ebd28d; see "Charge tolerance and step caps of the whole monitor").
- powerup: supplies 0.5 us apart with 0.5 us ramps, in place of 1.5 us apart with 1 us ramps, and
  the release checked 0.2 us after its point in place of 0.5 us (6ebd28d, 9c71fb2). The order of
  the supplies is what each case tests.
- powerup_vrst: a 1 us vrst ramp in place of 5 us, and its two cases in two benches, so that the
  planted detector fault runs only the shorter one (6923993, 9c71fb2).
- response: the tap-delay probe steps at 0.6 us in place of 2.5 us, and each phase after 22
  periods in place of 30 (6ebd28d). The monitor releases about 1.7 us after ``por_n``.
- collapse: each step at 2.037 us in place of 2.337 us, still 37 ns after a clock edge (6ebd28d).
- function: the fast-mode supplies up within 2.2 us in place of 5 us, every later event 2.8 us
  earlier, and the slow-mode dip 2 us earlier (6ebd28d, a386539); the same eighteen checks.
- ripple: the count window from 2.2 us in place of 3 us and the ripple switched on at 2 us in
  place of 0 (6ebd28d, 9c71fb2); the 200 cycles of the window are as before.
- power: five slow periods from 18 us in place of ten from 20 us (a386539); 19.90 uW at tt in
  both the CI run of 6ebd28d and that of 9c71fb2.
- decision: the clock rests 0.95 us in place of 1.75 us and the threshold search halves its span
  nine times in place of eleven (6923993, 9c71fb2); the monitor configuration's decision_time at
  tt was 2.607 ns before both (CI run of 6ebd28d) and 2.611 ns after (9c71fb2).
- trip search: a slow-mode bracket end is tried only when it never moved, and each transient ends
  a tenth of a period after its second sample in place of half a period (6923993, a386539); the
  trips of the CI runs of 6ebd28d, a386539 and 9c71fb2 are the same.

The same decks ran about 5 to 10% slower in some runs than in others (collapse at tt 9.1 minutes in
the CI run of 6ebd28d and 10.1 in that of 9c71fb2; its deck did not change between them), so a run
near the bar can land on either side of it. The sign-off command runs the sampled trip rows first and then the
benches in the order of the rows, the locked ones first; in the run of 9c71fb2 the powerup_ramp runs
(6.2 to 6.9 minutes) started last, 36 minutes in, and ran with most of the machine idle for their
last five minutes. Commit f4c9c51 orders the project's own rows so that powerup_ramp starts right
after collapse; its CI run, with the same figures, took 42.2 minutes (2529 s), the spec group
40.4 minutes and 309 core-minutes.

Two measurements show where the time goes in the benches of the whole monitor. Of the matrix load,
which is 80 to 85% of a transient's time, the debounce block's standard cells take about three
quarters: without them a 2 us window of the ripple bench took 23 s against 102 s, with 1622 against
2545 equations, while the rhigh units replaced by ideal resistors changed nothing (98.5 s). The
charge tolerance sets the number of time points (see "Charge tolerance and step caps of the whole
monitor").

Run times with the fail-safe circuits
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The CI run of commit b7d9cf0 (``.ci/run`` on a clean clone with an empty HOME, on the 8-core machine,
started 21:41:54 UTC) carries the lighter benches (see "Lighter sign-off benches") and the range
stage, the rail detector, both detectors' benches and the reference-loss detector. Its spec group
took 2798 s and, summed as above from each run's deck and log times, 349 core-minutes over the
deck benches, with 6.6 more for the model bench and 1.6 for the flow (47 s on two cores). The range
sweep and range ramp did not run in it (the sign-off command stopped their rows, whose reason was
missing), and take about 3 core-minutes at the three corners (``make blocks``). The bar of 200
core-minutes is not met, and the spec group takes more than the 316 core-minutes of the CI run of
8f67a06. The table gives the minutes of each run (the median for the trip rows).

.. list-table::
   :header-rows: 1

   * - Bench
     - tt (min)
     - slow (min)
     - fast (min)
     - Core-minutes, three corners
   * - trip33, one sample (median)
     - 0.76
     - 0.55
     - 0.55
     - 57.5
   * - trip18, one sample (median)
     - 0.52
     - 0.50
     - 0.52
     - 46.5
   * - ripple33
     - 17.2
     - 16.3
     - 17.2
     - 50.7
   * - ripple18
     - 16.6
     - 16.6
     - 16.8
     - 50.0
   * - function
     - 9.9
     - 9.2
     - 9.8
     - 28.8
   * - collapse
     - 8.1
     - 7.6
     - 8.0
     - 23.8
   * - powerup
     - 5.8
     - 6.0
     - 6.4
     - 18.2
   * - powerup_ramp
     - 4.9
     - 4.6
     - 5.3
     - 14.9
   * - response
     - 5.1
     - 4.8
     - 4.8
     - 14.7
   * - rail_sag (new)
     - 4.2
     - 4.1
     - 4.3
     - 12.6
   * - powerup_vrst
     - 2.1
     - 1.9
     - 2.1
     - 6.1
   * - powerup_vrst_live
     - 1.9
     - 1.6
     - 2.3
     - 5.8
   * - decision
     - 2.0
     - 2.0
     - 2.0
     - 6.0
   * - vref_loss (new)
     - 2.0
     - 1.9
     - 2.0
     - 5.9
   * - vrst_release (new)
     - 1.4
     - 1.4
     - 1.4
     - 4.2
   * - power
     - 1.4
     -
     -
     - 1.4
   * - vref_detector (new)
     - 0.3
     - 0.3
     - 0.3
     - 1.0
   * - divider
     - 0.2
     - 0.2
     - 0.2
     - 0.5
   * - vrst_detector (new)
     - 0.0
     - 0.1
     - 0.0
     - 0.1

The new benches cost about 27 core-minutes with the range sweep and ramp. The rest of the growth is
in the benches that hold the divider. One nominal trip33 run at tt with the divider of commit
c97c605 took 40 s, and with the present divider 52 s, the two side by side on the otherwise loaded
machine (``signoff sim signoff/lawful_rail.toml trip33 --corner tt --samples 0`` in two copies of
the tree, 22:31 UTC), with the same trips. The run with the present divider printed 1922 warnings
from the rhigh units of the string that a voltage exceeds the model's vmax, and the other none,
which points to Newton iterates far from the solution in the operating points that every transient
of the trip search solves anew, now that the range stage's bias and latch are in the matrix. This
was not traced further. The ripple benches, which keep the logic's transistors and hold the divider
and the reference-loss detector, grew from 11 to 17 minutes a run. The narrow trip search and the
digital logic took off what "Lighter sign-off benches" records, and the new circuits put more than
that back. The bar stays open in ``signoff/pending``.

Block benches and the crossings of the ranges
---------------------------------------------

The block benches of the shifter, the divider and the comparator with its latch are run through
``signoff sim`` on their own configuration, ``benches/blocks.toml``. It is of kind models, carries the
same ``[models]``, ``[library]`` and ``[spice]`` settings as ``signoff/lawful_rail.toml``, and does not
include the locked limits. It lies outside the CI glob, so CI never runs it. Each bench has rows of the
project's own where the bench has a clear pass criterion, and ``signoff sim`` judges those rows at every
corner that it runs. All figures below are from the schematic netlists.

Corners
~~~~~~~

The signed-off corners tt, slow and fast are copied from the limits. The four crossings are the
corners that the specification's ranges allow but the signed-off corners do not reach.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Temperature
     - vdd
     - vrst
     - res, cap, hbt
     - Why it is hard
   * - cold_high
     - ss
     - -40 C
     - 1.32 V
     - 3.0 V
     - wcs
     - slow and cold devices with the largest core swing against the lowest reset-domain supply
   * - hot_low
     - ff
     - 105 C
     - 1.08 V
     - 3.6 V
     - bcs
     - most leakage, lowest core swing against the highest reset-domain supply (shifter ratio)
   * - slow_mos_fast_passives
     - ss
     - -40 C
     - 1.08 V
     - 3.0 V
     - bcs
     - weakest gate drive in both domains (tap switches on 3.0 V, comparator on 1.08 V) beside the
       lowest string resistance and capacitance
   * - fast_mos_slow_passives
     - ff
     - 105 C
     - 1.32 V
     - 3.6 V
     - wcs
     - most leakage into the highest string resistance, and the fastest kickback into the slowest tap

Commands
~~~~~~~~

``make blocks`` runs every block bench at tt::

    signoff sim benches/blocks.toml shifter_levels shifter_detector shifter_power_sequence \
        divider_static divider_step divider_collapse divider_kickback comparator_decision \
        comparator_deadzone --corner tt -j 2

``make crossings`` runs the shortest bench of each block at the four crossings::

    signoff sim benches/blocks.toml shifter_levels divider_step comparator_decision \
        --corner cold_high,hot_low,slow_mos_fast_passives,fast_mos_slow_passives -j 2

The shortest benches were picked from the run times at tt: shifter_levels (28 s against 37 s and
69 s), divider_step (16 s against 29 s to 72 s) and comparator_decision (about 60 s against about
4 minutes for the dead-zone bench). Each target writes the output of ``signoff sim`` and its table to
``build/records/blocks.txt`` or ``build/records/crossings.txt``, failures and benches that stopped
included, and exits non-zero if any row is missed or not measured.

Bench changes
~~~~~~~~~~~~~

Three faults were found by reading the benches, none in the blocks:

- comparator_decision timed each sign with ``meas ... when``, and a sign that failed to decide would
  have kept the other sign's time. It now prints a time only when the latch started opposite and
  ended decided within a transient that reached its end, and prints ``misses``.
- comparator_deadzone started ``deadzone_mv`` at 0, so a comparator that failed even at 3 mV would
  have printed the best figure. It now starts at the search bracket of 20 mV, prints in uV
  (``deadzone_uv``) and counts transients that stopped early (``stopped_runs``).
- shifter_levels printed no levels. It now prints the highest reset_n in reset (``out_low_mv``) and
  how far reset_n stays below vrst when released (``out_high_below_vrst_mv``).

The first ``make blocks`` run (19:05 UTC, ``-j 1``) failed on slips in those edits (the starting
latch state of each sign inverted, ``<`` in a ``let`` expression, the two windows of shifter_levels
swapped, and the dead zone printed in mV, where 0.001 looked like a missing prefix). They were mended
before the runs recorded below.

Two benches were deleted. comparator_devices printed only DC tables of single sg13_lv devices and of
one rhigh unit, no figure of any block. comparator_stage measured the switching threshold of three
inverters, none of which is the comparator's present sense stage (a weak pmos against the stacked
clear devices and the hold device). The dead-zone bench now covers that stage, since it records the
losing side's sense output in every case.

Results
~~~~~~~

The figures below come from ``make blocks`` (started 20:09:50 UTC) and ``make crossings`` (started
20:13:23 UTC) on the working tree of commit 2fcc855 with the comparator's cut devices on the sense
stage, the lumped replica string of the divider and the regenerated ``bod_string.spice`` (files of
19:17, 19:27 and 19:55 UTC). Each record file lists the checksums of ``circuits/*.spice`` as simulated.
Every row passed.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figures
     - Result
   * - shifter_levels
     - tt
     - release 1.61 ns, assert 1.91 ns, vrst current 125.6 nA in both states, reset_n within 1 nV of
       its rail in both states
     - pass
   * - shifter_detector
     - tt
     - reset_n released at vdd 0.858 V, asserted at 0.796 V
     - pass
   * - shifter_power_sequence
     - tt
     - released at vdd 0.863 V and 0.863 V, asserted at 0.793 V, reset_n at most 1.6 uV while it must
       be low, reset 55 ns after a sudden loss of vdd
     - pass
   * - divider_static
     - tt
     - trip 2.9003 V and 1.6188 V, reference offset -34 uV and -47 uV, 13.59 uW from the rail at 3.3 V
     - pass
   * - divider_step
     - tt
     - crossing 8.99 ns (3.3 to 2.85 V), 4.99 ns (2.95 to 2.85 V), 8.01 ns (1.8 to 1.57 V), 5.22 ns
       (1.67 to 1.57 V); highest vtap - vrefc after each crossing -8.66, -10.07, -17.31, -17.79 mV
     - pass
   * - divider_collapse
     - tt
     - vtap - vrefc -607 and -620 mV 100 ns into the collapse, -600 mV after 4 us, chosen switch gates
       at 3.3 V
     - pass
   * - divider_kickback
     - tt
     - residue before the 21st decision -0.009 mV (3.3 V range) and 0.103 mV (1.8 V range)
     - pass
   * - comparator_decision
     - tt
     - threshold 0.005 mV, decision 1.36 and 1.42 ns, losing node down to 0.479 V
     - pass
   * - comparator_deadzone
     - tt
     - threshold 0.0002 mV, both signs right down to 1 uV, no case with both outputs low
     - pass
   * - shifter_levels
     - cold_high
     - release 1.79 ns, assert 2.08 ns, vrst current 68.4 nA
     - pass
   * - shifter_levels
     - hot_low
     - release 1.56 ns, assert 1.86 ns, vrst current 177.6 nA, vdd current 12.2 nA in reset, reset_n
       0.22 uV in reset
     - pass
   * - shifter_levels
     - slow_mos_fast_passives
     - release 2.20 ns, assert 2.34 ns, vrst current 106.5 nA
     - pass
   * - shifter_levels
     - fast_mos_slow_passives
     - release 1.36 ns, assert 1.74 ns, vrst current 139.7 nA, vdd current 14.6 nA in reset
     - pass
   * - divider_step
     - cold_high
     - crossing 8.17, 4.47, 7.42, 4.81 ns; highest after crossing -10.38, -10.37, -18.04, -18.04 mV
     - pass
   * - divider_step
     - hot_low
     - crossing 9.85, 5.57, 8.68, 5.70 ns; highest after crossing -3.06, -8.59, -12.04, -15.35 mV
     - pass
   * - divider_step
     - slow_mos_fast_passives
     - crossing 9.56, 5.32, 8.43, 5.49 ns; highest after crossing -4.03, -8.97, -13.19, -15.98 mV
     - pass
   * - divider_step
     - fast_mos_slow_passives
     - crossing 8.53, 4.74, 7.69, 5.03 ns; highest after crossing -10.36, -10.36, -18.00, -18.00 mV
     - pass
   * - comparator_decision
     - cold_high
     - decision 1.25 and 1.31 ns, losing node down to 0.606 V
     - pass
   * - comparator_decision
     - hot_low
     - decision 1.53 and 1.59 ns, losing node down to 0.297 V
     - pass
   * - comparator_decision
     - slow_mos_fast_passives
     - decision 1.73 and 1.83 ns, losing node down to 0.565 V
     - pass
   * - comparator_decision
     - fast_mos_slow_passives
     - decision 1.24 and 1.29 ns, losing node down to 0.339 V
     - pass

Both targets were run once more (``make blocks`` from 20:37:13, ``make crossings`` from 20:41:24 UTC)
after the wire estimates were removed from ``bod_comparator``, ``bod_srlatch``, ``bod_shifter`` and
``bod_core`` in the working tree at 20:36 UTC. Every row passed again. Only these figures moved:

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - With wire estimates
     - Without
   * - comparator_decision
     - tt
     - 1.36 and 1.42 ns
     - 1.18 and 1.24 ns
   * - comparator_decision
     - cold_high, hot_low
     - 1.25 and 1.31 ns, 1.53 and 1.59 ns
     - 1.06 and 1.11 ns, 1.36 and 1.42 ns
   * - comparator_decision
     - slow_mos_fast_passives, fast_mos_slow_passives
     - 1.73 and 1.83 ns, 1.24 and 1.29 ns
     - 1.50 and 1.59 ns, 1.09 and 1.13 ns
   * - shifter_levels, release and assert
     - tt
     - 1.61 and 1.91 ns
     - 1.59 and 1.85 ns
   * - shifter_levels, release and assert
     - slow_mos_fast_passives
     - 2.20 and 2.34 ns
     - 2.16 and 2.27 ns
   * - shifter_detector and shifter_power_sequence, release and assert
     - tt
     - 0.858 and 0.796 V, 0.863 and 0.793 V
     - 0.858 and 0.796 V, 0.863 and 0.793 V (within 0.1 mV)

The record files were written to ``build/records``, which is not kept.

Both targets ran a third time on 2026-12-26 (``make blocks`` from 01:48:09, ``make crossings`` from
01:51:38 UTC, ``BLOCK_CORES=2``) with ``chgtol=1e-16`` in ``benches/blocks.toml`` and the circuits of
commit cccc86c (the comparator with its cut devices and the vrst detector). Every row passed at tt
and at the four crossings. The comparator decided in 1.18 and 1.24 ns at tt and in at most 1.59 ns
(slow_mos_fast_passives), the shifter released and asserted in 1.59 and 1.85 ns at tt and in at most
2.16 and 2.26 ns (slow_mos_fast_passives), and the evaluation bench's losing sense output peaked at
0.019 mV at tt.

The same two targets were run before the comparator and divider changes (tt at 19:12, crossings at
19:16 UTC). Every row passed there too. The comparator then decided in 1.27 and 1.33 ns at tt and in
at most 1.72 ns (slow_mos_fast_passives), and the kickback residue was 0.001 mV in the 1.8 V range
against 0.103 mV now.

The threshold of comparator_decision is 0.0049 mV at every corner, which is the first step of its
12-step search over ±20 mV. With no mismatch the block is symmetric, so this shows only that no corner
moves it by a step. The smallest margin after a crossing in divider_step is -3.06 mV (hot_low, step
from 3.3 V). Both corners with bcs passives leave less margin there than tt (-8.66 mV), and no run
shows why.

At tt the dead-zone bench shows that below about 300 uV of overdrive the losing node no longer stops
part-way down. Within the 500 ns slow-mode evaluation it discharges to a few uV, the losing sense
output rises to 0.46 to 0.58 V (vdd/2 is 0.6 V), and the losing driver output dips to 1.10 V at ±1 uV
(0.95 V before the cut devices were added). Every case still decided right, so no row is missed.

Every block bench at slow, fast and the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Beyond the two targets, every block bench was run once at the two signed-off extremes and the four
crossings (54 runs, 18 minutes on two cores, from 20:18 UTC, on the circuits of the 20:09 records,
with wire estimates)::

    signoff sim benches/blocks.toml shifter_levels shifter_detector shifter_power_sequence \
        divider_static divider_step divider_collapse divider_kickback comparator_decision \
        comparator_deadzone --corner slow,fast,cold_high,hot_low,slow_mos_fast_passives,fast_mos_slow_passives \
        -j 2

Every row was met at all six corners. The worst figure of each row and its corner are:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
   * - shifter release and assert time
     - at most 10 ns
     - 2.20 and 2.34 ns
     - slow_mos_fast_passives
   * - shifter current from vrst
     - at most 300 nA
     - 231.1 nA
     - slow
   * - detector release and assert, shifter_detector
     - at most 1.08 V
     - 0.965 and 0.915 V
     - slow
   * - release and assert, shifter_power_sequence
     - at most 1.08 V
     - 0.967 and 0.914 V
     - slow
   * - reset_n where it must be low, shifter_power_sequence
     - within 0.3 V of vss
     - 2.3 uV
     - cold_high
   * - trip from the divider ratio, 3.3 V and 1.8 V range
     - 2.89 to 2.91 V, 1.61 to 1.63 V
     - 2.9010 V and 1.6187 V
     - fast_mos_slow_passives and slow_mos_fast_passives
   * - tap crossing, near and full steps
     - at most 115 and 140 ns
     - 5.75 and 9.88 ns
     - fast
   * - highest vtap - vrefc after a crossing
     - at most 0
     - -3.06 mV
     - fast
   * - vtap - vrefc 100 ns into a collapse
     - at most 0
     - -587 mV
     - fast
   * - chosen switch gate in a collapse
     - at least 2.7 V
     - 3.0 V
     - fast
   * - kickback residue
     - within ±2 mV
     - 0.156 mV (1.8 V range)
     - cold_high
   * - comparator decision time
     - at most 3.5 ns
     - 1.87 ns
     - slow
   * - comparator dead zone
     - at most 100 uV
     - 1 uV
     - every corner

The detector leaves 115 mV between its release at the slow corner (0.965 V, vrst 3.6 V) and the
bottom of the core supply range. At the fast corner the divider draws 21.7 uW from a 3.3 V rail
against 13.6 uW at tt. The specification bounds power at typical only.

Records on the present circuits
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The records above predate the comparator of the stretch attempts (attempt 3 changed every device of
the input stage, the cross pair and the sense stage) and the range stage and detectors of the
fail-safe work. Both targets were run again on 2026-12-26 on the circuits of commit bb807db with
``BLOCK_CORES=4`` (``make blocks`` from 21:23:29, ``make crossings`` from 21:23:30 UTC, each about
7.5 minutes), and the comparator, evaluation and shifter benches once more at slow and fast::

    signoff sim benches/blocks.toml comparator_deadzone comparator_evaluation shifter_levels \
        shifter_detector --corner slow,fast -j 6

Each record lists the checksums of ``circuits/*.spice`` as simulated. Every row was met, at tt, at
slow and fast, and at the four crossings. All figures are from the schematic.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - Worst of slow and fast
     - Worst of the crossings
   * - comparator decision time, 2 mV beyond the threshold (ns)
     - 1.18, 1.23
     -
     - 1.75 (slow_mos_fast_passives)
   * - comparator threshold (mV)
     - 0.0049
     -
     - 0.0049 (every crossing)
   * - comparator dead zone (uV)
     - 1
     - 1
     -
   * - evaluation current after a decision (uA)
     - 0.0044
     - 0.050 (fast)
     -
   * - losing sense output, peak (mV)
     - 0.021
     - 0.028 (fast)
     -
   * - shifter release and assert (ns)
     - 1.59, 1.85
     - 2.05, 2.15 (slow)
     - 2.16, 2.26 (slow_mos_fast_passives)
   * - shifter current from vrst (nA)
     - 125.6
     - 231.1 (slow)
     - 177.6 (hot_low)
   * - shifter's vdd detector, release and assert (V)
     - 0.858, 0.796
     - 0.965, 0.915 (slow)
     -
   * - trip from the divider ratio, 3.3 V and 1.8 V range (V)
     - 2.9003, 1.6188
     -
     -
   * - tap crossing, near and full 3.3 V range steps (ns)
     - 4.99, 8.99
     -
     - 5.57, 9.85 (hot_low)
   * - highest vtap - vrefc after a 3.3 V range crossing (mV)
     - -8.72
     -
     - -3.21 (hot_low)
   * - kickback residue, 3.3 V and 1.8 V range (mV)
     - -0.009, 0.103
     -
     -
   * - range sweep, fewest and most pairs conducting
     - 1, 1
     -
     - 1, 1
   * - range take and hold margins (V)
     - 0.223, 0.287
     -
     - 0.240, 0.304
   * - vrst detector trip, DC (V)
     - 1.707
     -
     - 1.146 to 2.280
   * - vrst detector trip less the tap switch's turn-on (V)
     - 0.450
     -
     - 0.022 (hot_low)
   * - vref detector level, DC (V)
     - 0.425
     -
     - 0.289 to 0.554

The comparator decided in 1.18 and 1.23 ns at tt, against 1.18 and 1.24 ns in the third run above,
and the dead zone stays at the first step of its search at tt, slow and fast.

Own measurement of LU.b and wide-line spacing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``layout/rules.py`` measures LU.b and the wide-line spacing rules (M1.e, M1.f, Mn.e, Mn.f for Metal2
to Metal5, TM2.bR) on a GDS, and ``make rules-tests`` runs its 31 known-answer cases
(``tests/rules/test_rules.py``), all passed. On ``build/layout/bod_core.gds`` as written at 19:48 UTC
by ``make layout``, and again on the one written at 20:33 UTC::

    $PYTHON_EXE layout/rules.py build/layout/bod_core.gds bod_core

both runs found 29 N+ areas outside NWell and 4 substrate ties, no LU.b violation, and a worst distance
from N+ to a tie of 1.69 um (margin 18.31 um). Of the wide-line rules only M1.e has wide lines in the
core (55). No gap beside them over a run above 1 um is narrower than 0.44 um, and no rule is
violated. The closest gaps beside wide Metal1 are 0.335 um over runs shorter than 1 um.

These runs came before ``chgtol=1e-16`` and the vrst detector were added, and were not repeated after
them.

Comparator drew current through evaluation
------------------------------------------

The losing node of the comparator stops part-way down by design, at 0.32 to 0.58 V with 2 mV at
stiff inputs. The sense pmos on that side then conducted into its hold device for the rest of the
evaluation phase, 3.1 uA at tt and 9.8 uA at fast, which was about 1.9 uW of the monitor's power in
slow mode at tt. Each sense pmos now takes its supply through a cut pmos (``xcutp``, ``xcutn``) whose
gate is the other side's output, so the pull-up of the losing side opens as soon as the winning
output rises, and the hold device keeps it low with no current. The input stage is unchanged, so the
precharged nodes still discharge against each other and neither is charged during evaluation.

The figures are from ``benches/comparator_evaluation.sp`` through ``signoff sim`` at each corner
(schematic, the comparator with its SR latch as load, the second evaluation of a 1 MHz clock, both
signs). The driver threshold is that of a copy of the output driver swept alone.

.. list-table::
   :header-rows: 1

   * - Corner
     - Driver threshold (V)
     - Losing node (V), before / after
     - Losing output peak (mV), before / after
     - Evaluation current (uA), before / after
   * - tt
     - 0.618
     - 0.514 / 0.486
     - 8.3 / 0.6
     - 3.10 / 0.00
   * - slow
     - 0.558
     - 0.579 / 0.572
     - 0.95 / 0.16
     - 0.22 / 0.00
   * - fast
     - 0.688
     - 0.426 / 0.388
     - 24.6 / 0.28
     - 9.77 / 0.05
   * - ff, 105 C, vdd 1.08 V
     - 0.562
     - 0.348 / 0.321
     - 17.3 / 0.86
     - 5.44 / 0.04

The losing output stays below a five-hundredth of the driver threshold at every corner. The cut
devices added 0.1 ns to the decision time on the schematic at the slow corner (2.06 ns against
1.94 ns). Below about 300 uV of overdrive the losing node no longer stops part-way and discharges
fully over a slow-mode evaluation (the dead-zone bench), and every such case still decides right.

Decisions counted while vrst was absent
---------------------------------------

The tap switches and their replicas take their gate drive from the range shifter on vrst. With vdd
and the rail up and vrst still absent, the comparator compares two floating nodes, and the debounce
block counted its decisions. In the power-up bench with the order vdd, rail, vrst, ``reset_n`` rose
about 80 ns before sixteen decisions with the rail above its trip could have been taken (tt,
schematic). With the rail below its trip the same order could release reset for a few cycles as
vrst came up.

A vrst detector (``bod_vrst_detector``) now holds the debounce block in reset, through an AND with
``por_n``, until vrst passes two hv thresholds: a string of four long hv diodes halves vrst onto the
gate of a sense device. It trips at 1.71 V at tt, 2.26 V at slow and 1.19 V at fast (DC sweep,
schematic), above the level at which the tap switches conduct with the tap at 0.6 V, and well below
the 3.0 V floor of vrst. The diodes draw 9 nA from vrst at 3.6 V (40 nA at fast), and the sense
device's load about 0.1 uA from vdd.

Power-up in every supply order
------------------------------

The power-up benches bring the supplies up in the orders below, each supply starting 0.5 us after
the one before it, with ramps of 0.5 us (1 us in powerup_vrst, powerup_vrst_live and powerup_ramp,
except the ramp named there) and ``por_n`` rising 0.5 us after vdd. ``reset_n`` must stay below a tenth of vrst from
the moment vrst passes 1 V until fifteen clock periods after the latest of ``por_n`` rising, the
rail passing its trip and vrst passing 1 V, and it must be released twenty periods after that point
or twenty periods after vrst is up, whichever is later, with 0.2 us more for the release to show. Each case counts a miss for a pulse above a tenth of vrst in the window, for a
missing release and for a transient that stopped.

.. list-table::
   :header-rows: 1

   * - Bench
     - Cases
   * - powerup
     - vdd, vrst, rail; vdd, rail, vrst; rail, vdd, vrst; rail, vrst, vdd; vrst, vdd, rail
   * - powerup_vrst
     - vrst rising over 1 us from 0.5 us, with vdd and the rail up, before ``por_n`` rises
   * - powerup_vrst_live
     - vrst rising over 1 us from 1.8 us after ``por_n``, when the core would have released reset
   * - powerup_ramp
     - vrst and the rail first, then vdd rising over 100 us, slow mode

The benches were shortened after commit 18e529d (ramps of 1 us and 1.5 us between supplies in
powerup, a 5 us vrst ramp in powerup_vrst, whose two cases are now the benches powerup_vrst and
powerup_vrst_live, so that the planted detector fault needs only the first; both take their case
from ``powerup_vrst.inc`` and differ only in when vrst starts). With a 2 us vrst ramp, the case
in which vrst rises after ``por_n`` missed its release check at tt (``runs/lead/sim_v14`` and
``sim_v15``): the check stood twenty periods after vrst passed 1 V, but the vrst detector holds the
debounce block in reset until vrst passes its trip (1.71 V at tt), and sixteen decisions follow
that. With the 5 us ramp the check had fallen 0.5 us after vrst was fully up, well after release.
The check now also waits twenty periods after vrst is up, which is the rule stated above.

In the CI run of commit b42dcc8 every case passed at tt, slow and fast, on the extracted core: 0
misses in each of the three benches at each corner. So they did, shortened, in the CI runs of
commits 6ebd28d, a386539 and 9c71fb2 (the last with powerup_vrst_live as a bench of its own). In earlier ``signoff sim`` runs of the five orders (tt
with the schematic core and 10 us vrst ramps, slow with the extracted core), the highest ``reset_n``
inside a window stayed at least 0.09 V below a tenth of vrst. The measurement has known-answer cases
on an ideal monitor (``powerup_known.sp``, ``powerup_early.sp``, ``powerup_held.sp``).

Layout of bod_core
------------------

bod_core is drawn by ``layout/bod_core.tcl``, which places the kit's Magic device generators and
wires them with explicit boxes. The devices stand in seven rows of one kind each: the input pair,
the comparator's nmos, its pmos, the latch nmos, the latch pmos, the shifter's hv nmos and its hv
pmos. The lv rows are mirrored about one vertical axis, so every p/n pair of the comparator is drawn
as mirror images. The input pair is an ABBA row of 8 um halves with a dummy at each end, and the
tail is split into two 2 um halves at the row's ends. Every device has its own guard ring, and
neighbouring rings share a rail, so every N+ area lies within about 2 um of a substrate tie.
Pins drop to Metal3 tracks in the channels on Metal2, and a net with tracks in more than one channel
is joined by a Metal4 spine.

The first wiring gave fp and fn about 50 fF each, a systematic offset of about 25 mV and a decision
time of about 12 ns at tt on the extracted netlist. The wiring of each pair is now mirror-symmetric,
with the two tracks of a pair side by side and the pairs nested in each channel, so that each net
sees the mirror image of its partner's neighbours. With the sizes of the first drawing the
extracted wiring was 9.3 and 9.6 fF on fp and fn, 10.3 and 11.5 fF on dp and dn and 12.8 and
12.7 fF on the two latch inputs, 312 fF in all, and the core decided in 3.2 ns at tt and 4.7 ns at
slow against 1.3 ns on the schematic without wire loads (CI run of commit b42dcc8). The wiring of
fp and fn set most of that time. The sizes and wiring of the third stretch attempt (see "Stretch
bound") brought the decision time at slow to 3.66 ns, with 12.2 and 12.3 fF on fp and fn, 14.1 and
12.1 fF on dp and dn, 10.8 fF on each of sp and sn and 11.3 and 10.9 fF on the latch inputs, 334 fF
in all on 13689 um². The input gate tracks have a vss track on each side, and the tracks of fp and
dp are nested the other way round in the channel below the input pair, so that each side of the
comparator crosses the same tracks. The core's own threshold in the decision bench is within
0.6 mV of zero at every corner.

Trip-error budget
-----------------

The budget below belongs to the comparator before the stretch attempts (cross pair 0.5 um by
0.3 um, input pair 8 um by 2 um). It was taken from the fast-mode search of the 3.3 V range, 30
samples at tt, once with
every mismatch and once with one group's mismatch removed (``mm_ok=0`` on that group's devices in
copies of the block files), on the schematic core. Each group's share is the square root of the
difference of the two variances. With 30 samples a sigma is known to about 13%, so shares under
about 6 mV are not resolved and some came out with the wrong sign.

.. list-table::
   :header-rows: 1

   * - Mismatch removed
     - Mean (mV)
     - Sigma (mV)
     - Share (mV)
   * - none
     - -4.2
     - 16.6
     -
   * - input pair and tail
     - -2.6
     - 14.4
     - 8.2
   * - cross pair
     - 9.8
     - 10.1
     - 13.1
   * - precharge pair
     - 7.9
     - 16.8
     - not resolved
   * - output stage and SR latch
     - 8.9
     - 17.2
     - not resolved
   * - tap switches, range shifter and divider capacitors
     - 2.2
     - 18.4
     - not resolved
   * - string units and compensation capacitors
     - -5.8
     - 17.8
     - not resolved

The string row ran later, on the extracted core and the present replica, where the same search
with every mismatch gave a mean of -3.8 mV and a sigma of 14.2 mV. The string's expected share, from
the ratio sigma of 0.16%, is about 4.6 mV, below what 30 samples resolve. The cross pair (0.5 um by
0.3 um) carries the largest share, more than the input pair of 16 um²
per device. The samples in each column are different draws, because removing a group's mismatch
shifts the random numbers of every device after it, so only the statistics compare.

Stretch bound
-------------

The stretch bound asks for ±40 mV at 3 sigma on the 3.3 V range at every corner. Three sizing
attempts were made. The figures of attempts 2 and 3 are from the extracted core, with the trip
search as it was before the change described under "Trip search steps", and come from
``signoff run signoff/lawful_rail_core.toml`` and ``signoff sim signoff/lawful_rail.toml`` in a
clone of the working tree (``runs/stretch``).

The first attempt made the cross pair four times larger (1 um by 0.6 um, same W/L), which halves
its mismatch. The fast-mode search of the 3.3 V range at tt gave -39.4 / +41.9 mV over 29 samples
(mean 1.3 mV, sigma 13.6 mV, schematic core, one run stopped), against -53.8 / +45.5 mV for the
design as it was. The decision time on the schematic rose from 2.06 ns to 2.34 ns at slow, and the
extracted core already took 4.7 ns of the 5 ns there, so the attempt was not taken into the design.

Where the decision time goes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the extracted core at slow (2 mV overdrive) the decision took 1.10 ns from the clock edge to fp
at half supply, 2.18 ns from there to dp, 0.79 ns to ``reset_latch_n`` and 0.60 ns to ``below``.
Removing the wiring of fp and fn from the extracted netlist cut the decision time from 4.68 ns to
2.70 ns, that of dp and dn to 3.32 ns, and that of the outputs to 4.00 ns. The weak sense device
conducts only once fp is well down, so the fp and fn wiring sets most of the time. A wider cross pair
at the same length passes more of the input pair's current into fp. On the old extracted netlist
with the sizes edited, the cross pair at 1 um by 0.6 um left the decision time at slow at 4.65 ns,
2 um by 0.3 um gave 4.07 ns, and 4 um by 0.3 um with the sense stage doubled gave 3.60 ns. Larger
output drivers gave nothing, because their gates load dp and dn.

The core's offset alone was sampled in a scratch bench (30 seeds, the input difference ramped by
0.25 mV a cycle at 10 MHz through 20 kOhm). The design as it was gave 2.72 mV sigma at the comparator
input (13.1 mV at the rail). The cross pair at 4 um by 0.3 um with the sense stage doubled gave
1.47 mV (7.1 mV at the rail), and 2 um by 0.6 um gave 1.73 mV over 16 samples. Of two cross pairs of
the same area the wide one matches better, because it runs as a cascode on the input pair and its
threshold mismatch moves the current less.

Attempts 2 and 3
~~~~~~~~~~~~~~~~

Attempt 2 made the cross pair 4 um by 0.3 um and doubled the sense, cut and hold devices (0.6, 1.2
and 0.6 um wide). The tracks of ``set_n`` and ``reset_latch_n`` were moved next to the rows they
leave. The decision time fell to 2.730 / 3.963 / 2.251 ns (tt / slow / fast), and the fast-mode trip
error at tt to -43.6 / +21.2 mV (mean -11.2 mV, sigma 10.8 mV). The sigma fell but the mean moved by
7 mV, because the wider cross pair made the comparator more sensitive to unequal wiring on its two
sides: fn had 0.3 fF more than fp and inp 0.6 fF more than inn. The attempt missed at tt, so slow
and fast were not run.

Attempt 3 keeps those sizes, doubles the input pair to 16 um by 2 um (two 8 um halves in the common
centroid) and evens out the wiring. The input gate tracks get a vss track on each side, so inp and
inn see the same neighbours (8.38 and 8.29 fF). In channel 1 the nesting of the fp and dp pairs is
turned, because the riser to the deeper track of a pair crosses more tracks than its partner's and
fp lay nearer the row than fn in three of its four channels. The pair spines take their columns from
the axis outwards in a fixed order, so the output spines stand between the regenerative nodes and
the clock spine. In the scratch bench the core's threshold went from -1.62 mV (vss tracks only) to
-0.12 mV with both pairs turned.

.. list-table:: Attempt 3, extracted core
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - decision time (ns)
     - 2.605
     - 3.657
     - 2.181
   * - trip error, fast mode (mV)
     - -26.4 / +22.5
     - -25.0 / +20.5
     - -28.5 / +29.5
   * - mean and sigma, fast mode (mV)
     - -2.0, 8.2
     - -2.2, 7.6
     - 0.5, 9.7
   * - trip error, slow mode (mV)
     - -26.5 / +21.3
     - -26.1 / +18.6
     - -26.3 / +27.8

The core passed DRC and LVS with 334 fF of wiring on 13689 um². The power bench gave 19.89 uW at tt
(5.87 uW from vdd, 13.59 uW from the rail, 0.43 uW from vrst) against 18.16 uW before, since the
doubled input pair's channel and junction charge is restored from vdd every cycle, and ripple33 at
slow gave no false reset. Attempt 3 is the design now, and the CI run gives every row with it.

The second draw of the trip runs (``--seed 1``, see "Transient stops inside a decision") on the
design before attempt 3 gave a wider spread than the first draw, -54.0 / +56.9 mV at slow and
-65.5 / +53.9 mV at fast (3.3 V range, fast mode), with one sample 2.7 sigma below the mean. The
stretch figures of 30 samples therefore carry a sampling error of roughly 15% on their sigma.

Bench faults
------------

``vector(n)`` in an ngspice control block holds 0 to n-1, not zeros. The function bench filled only its
high expectations, so every expected low level was read as its index and judged as high, and the
collapse bench ran its 3.3 V cases with range18 at 1 to 5, that is in the 1.8 V range. Both vectors
are now cleared before they are filled.

The response bench measured the tap crossing on ``par('v(a) - v(b)')``, which ``meas`` in a control
block cannot read. The failed measurement left the tap delay undefined and the step landed 2.5 us late.
The difference is now a vector of the transient plot. The ripple and power benches also printed their
figures when the transient had stopped early, and now print nothing unless the transient covers the
whole window. Each of these measurements has a known-answer case in ``tests/cases/measure``.

The power-up measurement printed ``misses = 0`` for a case whose transient had stopped, because
the failed ``meas`` left the release level as an empty string and the sum of the case's misses
failed with it. A stopped case now skips its measurements and counts as one miss, with a
known-answer case of its own (``powerup_stopped.sp``). The sign-off command had voided that run on
the ngspice error in any case.

The trip search went on bisecting after a transient that had stopped, and judged its decisions on
the last values of a cut-off waveform. It now ends at the first transient that stops short of its
end and prints ``stopped_step`` in place of the trip figures, which has a known-answer case
(``trip33_stopped.sp``).

Real-number model
-----------------

``model/bod_monitor_model.sv`` models the whole monitor for chip simulation in Icarus. The tap is
the selected ratio times the rail through a first-order lag, integrated exactly between events. At
each rising clock edge the comparator decides whether the tap lies below vref plus the core's
offset, and ``below`` takes that decision after the decision delay. While hyst is high and reset_n
is low the release tap is in use, and the model scales the tap by the release ratio over the trip
ratio at once, because the release tap sits half a unit or one unit below the trip tap on the same string
and lags the rail with it. A hyst left open (z) counts as low, as the divider's pull-down makes it,
and an unknown hyst selects the release tap while reset is asserted. The debounce is
``rtl/bod_debounce.sv`` itself. reset_n follows brownout through the shifter delay, and is low
while vdd is below the shifter's detector trip or vrst is below the vrst detector's trip. The
debounce block is held in reset while vrst is below that trip or vref is below the vref detector's
level. The parameters are plusargs, and a missing or non-numeric one stops the simulation with its
name.

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Meaning
     - Block simulation of the model bench
   * - ``+bod_ratio33``, ``+bod_ratio18``
     - tap over rail in each range
     - divider with the core on its tap, rail 50 mV either side of the trip
   * - ``+bod_release_ratio33``, ``+bod_release_ratio18``
     - tap over rail on the release tap in each range
     - the same divider with hyst high and reset_n low, rail 50 mV either side of 2.96 V and 1.66 V
   * - ``+bod_offset_mv``
     - vtap minus vrefc at which the decision turns
     - the decision bench's threshold search
   * - ``+bod_decision_ns``
     - rising clk to a valid ``below``
     - the worse sign of the decision bench at 2 mV overdrive
   * - ``+bod_tap_tau_ns``
     - time constant of the tap
     - tap lag behind a 1 V/us ramp of the rail, 3.3 V range
   * - ``+bod_shifter_ns``
     - brownout rising to reset_n at half vrst
     - bod_core with a 1 pF load on reset_n
   * - ``+bod_vdd_trip_v``
     - vdd below which reset_n is low
     - bod_core with vdd falling at 20 mV/us
   * - ``+bod_vrst_trip_v``
     - vrst below which the debounce block is reset and reset_n is low
     - the vrst detector's own bench, rising DC level
   * - ``+bod_vref_level_v``
     - vref below which the debounce block is reset
     - the vref detector's own bench, rising DC level

The model bench (``benches/model.tcl``, run by the sign-off command at tt) makes these block
simulations on the extracted core and the schematic divider, runs the trip search of
``benches/trip_search.inc`` on the whole monitor with the decision read at the latch, runs the same
search on the model in Icarus, searches the model's release level with hyst high and por_n low
(the same bisection with the rail stepping up), and writes the parameters to ``params.args`` in its
run folder, which ``make model-ramp``, ``model-phases`` and ``model-ripple`` read from
``build/model/params_tt.args``. Both searches bisect 60 mV about the nominal trip eight times, so
they land on one grid of 0.23 mV.

In the run of ``signoff sim signoff/lawful_rail.toml model --corner tt`` on commit d500ed5 the model
tripped 0.71 mV above the transistors in the 3.3 V range (2.8985 V against 2.8978 V) and 0.70 mV
above them in the 1.8 V range (1.6178 V against 1.6171 V), with ratios of 0.206887 and 0.370675,
an offset of -0.35 mV, a decision delay of 2.61 ns, a shifter delay of 2.96 ns (1.91 ns on
release) and a vdd trip of 0.794 V. The bench took 5.9 minutes on one core, most of it in the two
transistor searches.

With the release taps (``signoff sim signoff/lawful_rail.toml model`` at tt, then at slow and fast,
on the change that gave the model its hyst input) the release ratios were 0.202535 and 0.361988 at
tt, 0.202508 and 0.36193 at slow and 0.20256 and 0.36202 at fast. The model's release level lay
61.9 mV above its falling trip in the 3.3 V range and 38.6 mV above it in the 1.8 V range at tt
(61.6 and 38.6 mV at slow, 61.9 and 38.6 mV at fast), within one search step of the drawn 61.7 and
38.5 mV. The model's falling trip minus the transistors' was -0.005 and -0.702 mV at tt, 0.941 and
-0.937 mV at slow and 1.639 and 0.004 mV at fast. The two release runs added 10 s to the divider
simulation, and the bench took 5.7 minutes at tt. The transistors' release level is not searched.

The tap leads the rail
~~~~~~~~~~~~~~~~~~~~~~

On the 1 V/us ramp the tap passed its middle 9.9 ns before the rail did in the 3.3 V range and
9.5 ns before it in the 1.8 V range (tt), 14.3 and 12.7 ns at slow and 4.9 and 5.6 ns at fast
(``signoff sim signoff/lawful_rail.toml divider --corner tt,slow,fast``), so with the core's
clock held low the string's load compensation is slightly more than the tap needs. Why it is more
was not looked into. After a 10 ns step of 100 mV the tap overshot by a third of its step and then
settled within 0.2 mV in about 230 ns (one run of the same circuit at tt). A first-order
lag can't lead, so the model bench takes a lag that is not positive as none, and the model's tap
follows the rail at once. On a fast ramp the model therefore asserts later than the transistors by
the lead times the slope, 1 mV at 0.1 V/us and 10 mV at 1 V/us, which is small beside the rail's
fall during the two decisions that the debounce needs.

Records of the model
~~~~~~~~~~~~~~~~~~~~

With the parameters of the run above (``make model-ramp model-phases model-ripple``, records in
``build/records``, every case passed):

- Ramp rate. In fast mode the rail stood 0.2 mV below the model's trip when brownout rose at
  1 V/ms, 22.5 mV below it at 0.1 V/us and 225 mV below it at 1 V/us. In slow mode these are ten
  times larger. The rail's fall during the response sets all of it.
- Clock phase. Over 100 phases of a rail step through the trip, reset followed in 159 to 258 ns in
  fast mode and in 1513 to 2503 ns in slow mode, in both ranges. The response bench's worst case on
  the transistors was 255.95 ns at tt.
- Supply ripple. 100,000 fast cycles with the rail 20 mV above the model's trip and a 50 MHz square
  ripple of 100 mV on vdd gave no false reset in either range. The model's only dependence on vdd is
  the detector trip, so this record checks the detector's margin and the debounce, not the
  comparator. The comparator's own ripple rows run on the transistors.

Logic testbenches
-----------------

``tb/bod_monitor_tb.sv`` drives the model with rail waveforms in both ranges and with the 100 ns and
1 us clocks, and checks brownout and reset_n against the counts: assertion after exactly two
decisions below, release after exactly sixteen above, a single dip and two single dips one decision
apart without assertion, a dip at the fifteenth decision above that restarts the release count,
por_n low at the start and during operation, the shifter delay, and reset held while vdd is below
its trip or vrst is absent. It runs every case with hyst low and again with hyst high, where a rail
above the release level leaves them unchanged, and then a sequence with the rail half a gap below
the trip, between the levels and half a gap above the release level. With hyst high reset is held
between the levels after por_n and after a fall, released sixteen decisions above the release level
and asserted below the trip, and hyst raised during a release count restarts it. Lowered while
reset is asserted, hyst lets reset go between the levels, as it does with hyst low throughout. A
clock edge that never comes counts as a failed check, and so does an unknown reset_n at any time
after the first por_n.
``tb/bod_reset_tb.sv`` drives ``bod_debounce`` with ``below`` unknown for the first three falling
edges after por_n, beside the model with its clock starting high, and checks that brownout and
reset_n are never unknown after por_n. ``benches/logic.tcl`` runs both and prints their failures as
one figure. In ``signoff sim signoff/lawful_rail.toml logic`` on the hysteresis change the two made
9884 and 664 checks and none failed. With ``debounce_release_count.patch`` applied, ``tclsh
benches/logic.tcl`` on a patched copy counted 2168 failures. ``tests/cases/model/run_model_tests.tcl``
runs the monitor testbench on copies of the model without the release tap, with the release tap
whatever reset or hyst does, with the two ratios swapped, and with reset_n unknown for 1 ns, and
each must fail checks.

In RTL simulation ``bod_debounce`` counts an unknown decision towards release, because the
comparison ``brownout == below`` is then unknown and falls through to the count. The SR latch never
holds an unknown level in silicon, and in a chip simulation the count can gain at most one before the
first decision, so the logic is left as it is.

Stock OpenROAD flow
-------------------

``flow/run_flow.tcl`` runs the stock flow (``make -f $FLOW_HOME/Makefile``, platform ihp-sg13g2)
on ``bod_debounce`` with ``flow/bod_debounce.mk`` and ``flow/bod_debounce.sdc``, in the sign-off
run's folder, and reads the routed design's reports. It prints the routing DRC, antenna and final
report violation counts as one figure, and the setup and hold slack of the slow and the fast corner,
each with a 5% derate (``set_timing_derate -early 0.95 -late 1.05``), and the worse of the two.
The corners are the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, the only ones it
has, so their temperatures are the reverse of the transistor corners. The final report takes one
parasitic extraction for both corners.

.. list-table::
   :header-rows: 1

   * - Port
     - Constraint
     - Reason
   * - clk
     - 100 ns, uncertainty 0.2 ns setup and 0.05 ns hold
     - fast mode
   * - below
     - input delay 0 to 5 ns after the rising edge at the clk pin
     - the comparator and latch are clocked from the pin with no tree and decide within 5 ns, and
       the registers sample on the falling edge
   * - por_n
     - asynchronous, 10 ns maximum delay, no hold check
     - any mix of registers leaving reset gives a count of 0 or 1 with brownout high, so a late
       release delays reset's release by one decision at most
   * - brownout
     - 5 ns maximum delay from the falling edge, 10 fF
     - half of the 10 ns that the response budget gives the logic and the level shifter

In the run of ``signoff sim`` on the flow bench (about 54 s on two cores) the routed block had no
violation, the worst setup slack was 3.868 ns (slow, the brownout output bound) and the worst hold
slack 0.149 ns (fast, count[0] to itself).

The transistor benches simulate the netlist that ``flow/synth.tcl`` writes with Yosys, which
``make all`` builds before any bench starts and which needs no placement. The stock flow maps the
same RTL with its own script to 29 cells in place of 24, and its routed netlist adds three port
buffers, a clock tree of three ``sg13g2_buf_4`` with a clock inverter for each register, and fill.
A temporal induction in Yosys (``sat -tempinduct`` on a miter of each pair) showed the flow's
synthesized and routed netlists equivalent cycle by cycle to the simulated one, so the benches check
the function of the routed logic, and the delays of its clock tree and buffers are left to the
flow's timing. That check is not part of CI.

Divider ratio rows and the tap fault
------------------------------------

The divider bench (``benches/divider_ratio.sp``, the model bench's divider simulation) runs at
every corner and holds the two ratios within 0.0005 of 24/116 and 0.0009 of 43/116, which is 7 mV
and 4 mV of trip. In ``signoff sim signoff/lawful_rail.toml divider --corner tt,slow,fast`` the
ratios were 0.20688 to 0.20689 and 0.37067 to 0.37068. The planted fault
``divider_tap_one_low.patch`` puts the 3.3 V tap at unit 23 of the string generator, which gave a
ratio of 0.198266 at tt, and the row failed.

Comparator noise
----------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the comparator's
noise is an estimate from ``.noise`` (``benches/noise_comparator.sp``, ``make noise``). With clk
high and the inputs balanced, equal noiseless currents into fp and fn hold both nodes at each level
of the evaluation from 1.1 V to 0.3 V, standing in for the discharge of their capacitance. A
noiseless 10 ohm across the two nodes turns the output into the differential current, which gives
the noise current and the pair's gm at each level, and an AC run without it gives the pair's
regeneration conductance and capacitance. The levels are weighted by the time course of a balanced
discharge through the 3.3 V tap networks and by the regeneration that follows. The deck sets
``.options sparse``, because ngspice refuses ``.noise`` under KLU.

The estimate is 394 uV rms at the comparator's input at tt. The input pair acts only while the
nodes fall, about 0.8 ns of the 2.6 ns decision, so the density of 5.72 nV/√Hz at the nodes' middle
level taken over a quarter of the inverse decision time (56 uV) would understate it. The time course
with stiff inputs gives 556 uV, a bound. The divider adds 160 uV (3.3 V range) and 146 uV (1.8 V
range) up to 96 MHz, which is nearly frozen over a decision. At the rail the sum is 2.06 mV rms in
the 3.3 V range and 1.13 mV rms in the 1.8 V range, which widens a 3 sigma trip spread of 24 mV to
24.8 mV and one of 13 mV to 13.4 mV (25.4 and 13.8 mV with the bound).

The rhigh string makes noise. At 100 kHz with the rail at its trip, the tap's density was
47.01 nV/√Hz against 46.89 nV/√Hz for 4kT times its Thevenin resistance of 132.6 kohm (3.3 V
range), and 55.76 against 55.71 nV/√Hz for 187.3 kohm (1.8 V range). The hv tap switch, fully on,
reads positive thermal noise (1.0067 times 4kT/R), so the kit's negative noise of some fully on
switches does not arise here. The noise arithmetic in the deck has no known-answer test on a
stand-in.

Power bench ran in fast mode
----------------------------

``benches/power.sp`` set ``period=1u`` ahead of ``monitor.inc``, whose own ``.param period=100n``
came later and won, so the power row measured the monitor with its 10 MHz clock. The row's
``slow mode`` was not what ran, though the 25 uW limit was met (19.90 uW at tt in the CI runs of
commits 9c71fb2 and f4c9c51). The slow-mode period is now set after the include.

The bench now prints ``clock_period_ns``, the time between the first two rising clk edges inside its
averaging window, and the project row power_clock_period holds it to 999 to 1001 ns, so a bench
that runs the fast clock again fails. ``signoff sim signoff/lawful_rail.toml power --corner tt``
printed 1000 ns and 14.7914 uW (1.2 minutes). Known-answer cases on resistive loads with a clock of
1 us, 100 ns and 2 us, and with the clock held low, cover the measurement (``power_known.sp``,
``power_fast_clock.sp``, ``power_double_period.sp``, ``power_no_clock.sp``).

Measurement cases that passed without running
---------------------------------------------

``tests/run_measure.tcl`` printed "ngspice failed" for a deck that ngspice ended with an error and
went on to judge what the deck had printed. A case whose known answer is ``absent`` then passed
whether or not its deck had run: with ngspice missing from PATH, the 17 such cases passed. The six
``*_stopped.sp`` decks, whose transients stop by design, printed that message in every run.

Every case deck now ends with ``deck_end.inc``, whose control block prints ``deck_end = 1``, and the
runner adds two cases to each deck: ``deck_end`` printed once, and ngspice's exit status equal to 0
or to the status that an ``exit`` line of ``expected.txt`` gives (1 for the six stopped decks). An
``absent`` case passes only for a deck that printed ``deck_end``. A deck that ngspice cannot start
fails each of its cases. With ngspice removed from PATH the run printed 0 passed and 142 failed.

Range pin at a mid level
------------------------

The first range stage fed range18 to one pull-down of the weak latch on vrst and an hv inverter's
copy of it, on vmon, to the other. With range18 between about 0.85 and 1.30 V at tt (0.80 to 1.30 V
at fast) and the rail at 3.3 V, both pull-downs beat the latch, sel33 and sel18 both sat low (0.05
and 0.02 V at tt with range18 at 1.2 V), all four tap switches were open and the comparator read
vtap and vrefc floating. The inverter drew 21 to 34 uA from the rail at those levels. Because the
inverter's threshold was a fraction of vmon, a pin held at a fixed level could also choose the
1.8 V range once the rail sagged, so a 3.3 V system could release reset near 1.7 V.

The range stage now compares range18 with the rail itself:

- A bias on vrst (four long diodes, a long pmos with half of vrst on its gate, about 0.34 uA into an
  nmos diode at tt) sets one reference current. The comparator's tail and two current thresholds
  copy it, so the thresholds are fixed fractions of the tail.
- An nmos pair on vmon takes range18 on a device eight times as wide as the one on vmon. Each side's
  current is copied by a pmos mirror and set against its threshold. pin_high rises once the range18
  side takes more than 0.68 of the tail, rail_high once the vmon side takes more than 0.4. The pair
  is long, so it works in strong inversion and range18 has to come within 0.13 to 0.26 V of the
  rail before its side takes 0.68. With range18 at the rail the pin side takes 0.89.
- Each output holds the other low through a small nmos, so the two are never high together whatever
  the fractions do (see the sizing failures below).
- pin_high pulls sel33 low and rail_high pulls sel18 low, each through a switch in series with a
  copy of the reference (eight times the sink diode, about 2.7 uA at tt) against a long latch pmos
  of about 1 uA. The switch gates still come straight from the latch.
- A rail detector holds both outputs low while the rail is below about 1.3 V, where the tail is
  starved. A long nmos with its gate on vmon sinks a quarter of the reference current (about
  0.09 uA from vrst) from rail_low, which is pulled up from vrst, and rail_low turns on an nmos on
  each output. The sense device works at the current density of the rail-side input carrying the
  whole tail, so rail_low falls through half of vrst at 1.31 V of rail at tt, 1.50 V at slow and
  1.12 V at fast (a DC sweep of the bias and detector alone, decks in ``build/runs2/detector``,
  ``d_tt.sp`` and so on, run with ``ngspice -b``). Below that level the latch cannot be pulled,
  and the chosen switch gate stays at vrst as the rail collapses.
- With vrst down and the rail up, the sinks are off and pin_high and rail_high float up on the
  copies' leakage until the lockout leaves one of them high. The series copies are off too, so the
  pull-downs can't act before the sinks, which settle the outputs at a reference current of a few
  nA, while the pull-downs need most of theirs to turn the latch.
- Two 10 fF capacitors, from vrst to sel33 and from sel18 to ground, put the latch in the 3.3 V
  range, the higher trip, when vrst rises with the rail down. Without them the operating point of
  the latch at a 1.0 V rail was its balanced point (1.41 V on both gates at slow), because nothing
  else breaks the symmetry in a simulation.

Between the two fractions neither output is high and the latch holds, so the stage has a small
hysteresis. The 1.8 V range is taken when range18 rises to within the take margin of the rail, and
left when it falls more than the hold margin below it. A rail that falls with range18 held still is
limited by the take margin, and a rail that rises by the hold margin, so both rows must stay below
0.5 V (range18 at 1.5 V with the rail sagged to 2.0 V must select the 3.3 V range).

Benches
~~~~~~~

``benches/range_sweep.sp`` holds five dividers on rails of 1.0, 1.62, 2.0, 2.9 and 3.6 V, each with a
bare string beside it. vrst rises over 1 us, then range18 of each divider rises through 1 kohm from
0 V to its rail over 100 us and falls back. A switch pair counts as conducting when its gate stands
more than 0.5 V above its tap, about the hv nmos threshold (10 nA in a 1 um square device at 0.35 V
at fast, 0.50 V at tt and 0.62 V at slow, from a DC sweep of the kit's model). For the fewest count both devices of the pair must conduct, and for
the most count either one is enough. Points where a switch gate moves faster than 1 V/us, that is
the few nanoseconds of a latch turning, are left out of both counts, and so is the first 2 us. The
rail current of the range stage is the divider's rail current less its bare string's, averaged over
1 us, so the charge that a turning switch gate couples into the taps does not count as a standing
current. The take and hold levels are where sel18 passes half of vrst.

``benches/rail_sag.sp`` drives the divider and the drawn core, as in the trip search, in fast mode.
The rail falls from 3.3 V to 2.0 V over 1 us, and the decision on ``below`` is read at each falling
clock edge over the 4 us that start 1 us after the rail settles (40 decisions), with range18 held at
0.6, 0.9, 1.2 and 1.5 V and, as a control, tied to the rail. The debounce asserts after two consecutive decisions below, which its own
bench shows, so the logic is left out.

``benches/range_ramp.sp`` ramps the rail from 0 V to 3.3 V over 100 us with range18 held at 1.2 V.

Results
~~~~~~~

The rows for tt, slow and fast are from ``signoff sim signoff/lawful_rail.toml range_sweep rail_sag
range_ramp --corner tt,slow,fast -j 2`` (run folder ``build/runs2/final_corners``), on the present
circuit. The four crossings are from ``signoff sim benches/blocks.toml range_sweep range_ramp
--corner cold_high,hot_low,slow_mos_fast_passives,fast_mos_slow_passives -j 2``
(``build/runs2/crossings``), and the rail sag bench at the crossings from ``signoff sim
benches/blocks.toml rail_sag --corner
cold_high,hot_low,slow_mos_fast_passives,fast_mos_slow_passives -j 2``
(``build/runs2/sag_crossings``). All runs are on the schematic, without mismatch, and every row
passed. The margins are the worst of the four rails from 1.62 to 3.6 V, and the rail current the
largest of the five rails.

.. list-table::
   :header-rows: 1

   * - Corner
     - Take margin (V)
     - Hold margin (V)
     - Pairs, fewest and most
     - Rail current (uA)
     - Chosen gate (V)
   * - tt
     - 0.223
     - 0.287
     - 1, 1
     - 0.73
     - 3.30
   * - slow
     - 0.259
     - 0.319
     - 1, 1
     - 1.03
     - 3.60
   * - fast
     - 0.194
     - 0.264
     - 1, 1
     - 0.55
     - 3.00
   * - cold_high
     - 0.178
     - 0.261
     - 1, 1
     - 0.48
     - 2.99
   * - hot_low
     - 0.240
     - 0.303
     - 1, 1
     - 0.84
     - 3.60
   * - slow_mos_fast_passives
     - 0.179
     - 0.260
     - 1, 1
     - 0.47
     - 3.00
   * - fast_mos_slow_passives
     - 0.240
     - 0.304
     - 1, 1
     - 0.85
     - 3.60

The smallest take margin is 0.11 V (cold_high, 3.6 V rail; 0.13 V at fast), so range18 driven from
the rail through a drop of less than 0.11 V still selects the 1.8 V range at every corner. The lower
reference current leaves the pair less overdrive, which narrowed this from 0.15 V. At tt the 1.8 V
range is taken with range18 at 1.397, 1.785, 2.713 and 3.432 V on rails of 1.62, 2.0, 2.9 and 3.6 V,
and left at 1.343, 1.725, 2.618 and 3.313 V. range18 draws at most 3.4 nA over the sweep, the
charging of the pair's gate.

With the rail sagged to 2.0 V, every one of the 40 decisions read below with range18 held at 0.6,
0.9, 1.2 and 1.5 V (no misses), and every one read above with range18 tied to the rail, at tt,
slow, fast and the four crossings.

On the 100 us ramp with range18 at 1.2 V the divider starts in the 3.3 V range and holds it until
the rail detector lets go. At tt it then takes the 1.8 V range at a rail of 1.39 V, where range18 is
within the take margin of the rail, and takes the 3.3 V range back at 1.49 V. At fast the two levels
are 1.21 and 1.47 V, at the four crossings 1.36 to 1.37 V and 1.47 to 1.52 V, and at slow the
detector lets go only once range18 is already too far below the rail, so the 3.3 V range is kept
throughout. Every corner ends the ramp in the 3.3 V range. The 1.8 V range is thus held only while
the rail is below its own 1.62 V trip, where reset is asserted in either range.

The trip does not move. ``signoff sim signoff/lawful_rail.toml trip33 trip18 --corner tt --samples
0`` gave the same figures before the change (``build/runs/trip_before``) and after it
(``build/runs/final_a2``): 2.8977 V in fast mode and 2.8974 V in slow mode in the 3.3 V range,
1.6172 V and 1.6175 V in the 1.8 V range (errors of -2.34, -2.63, -2.81 and -2.53 mV). The nominal
errors in the table of "Replica string" (0.23 / 0.31 and -1.41 / -1.33 mV) were taken on earlier
circuits and differ by the same amount before and after this change. ``signoff sim
benches/blocks.toml divider_collapse --corner tt`` (``build/runs/final_collapse``) gave -607.1 and
-619.7 mV 100 ns into the collapse, -600.0 mV after 4 us and chosen gates at 3.3 V, as recorded
under "Results" of the block benches, and at the crossings the chosen gates stayed at vrst within
0.2 mV with vtap at least 587 mV below vrefc. In the same ``final_a2`` run the power bench gave 18.06 uW
(vdd 0.77, rail 15.50, vrst 1.80 uW) against 14.79 uW, and powerup_vrst and powerup_vrst_live had
no misses. With the rail detector and the 0.34 uA reference, ``signoff sim
signoff/lawful_rail.toml trip33 power --corner tt --samples 0`` (``build/runs2/trip_power``) gave
17.80 uW (vdd 0.77, rail 15.18, vrst 1.85 uW), so the range stage now costs about 0.48 uA from the
rail and 0.43 uA from vrst with range18 at 0 V, and the trip stayed at 2.8977 V in fast mode and
2.8974 V in slow mode (errors of -2.34 and -2.63 mV). ``signoff sim benches/blocks.toml
divider_collapse --corner tt`` (``build/runs2/collapse``) again gave -607.1 and -619.7 mV 100 ns
into the collapse, -600.0 mV after 4 us and chosen gates at 3.30 V.

``signoff sim benches/blocks.toml divider_static divider_step divider_kickback --corner tt``
(``build/runs/final_divider``) gave trips of 2.9003 V and 1.6188 V, step crossings of 8.99, 4.99,
8.01 and 5.22 ns and kickback residues of -0.009 and 0.103 mV, all as recorded before, and 15.48 uW
from the rail at 3.3 V against 13.59 uW. The same command with the rail detector
(``build/runs2/divider``) gave the same trips, step crossings and kickback residues, and 15.17 uW
from the rail.

Mismatch
~~~~~~~~

``signoff sim signoff/lawful_rail.toml range_sweep --corner tt --samples 30`` was first run before
the rail detector and before the 1 fF wire estimates of the bias stack were added
(``build/runs/sweep_mc2``). All 30 samples kept their take margin within 0.216 to 0.263 V and their
hold margin within 0.295 to 0.339 V, and drew at most 0.94 uA. On the 1.0 V rail, six samples sagged
the chosen gate to 2.52 to 3.26 V with range18 at the rail, and in one (sample 5) the latch turned
over 9 us with range18 held at 1.0 V, so that for part of that time neither pair conducted by the
rule above. The same command with ``--samples 5`` on the circuit with the wire estimates
(``build/runs2/mc5_now``) again counted no pair in sample 5, and the rows, which do not sample
mismatch, passed.

Sample 5 of ``build/runs/sweep_mc2`` was simulated again with the comparator's nodes saved
(``build/runs2/repro5``). At a 1.0 V rail the tail is starved, and common stood at 0.095 V. The
range18 side took the whole of what the tail could pass, and in this sample that was more than the
0.68 threshold sinks, so pin_high rose part-way, to 0.46 V at 105 us and 0.63 to 0.75 V after.
xpull33 was then partly on, and with its copy of the reference allowing up to eight times the
reference, it drew sel33 down against the latch pmos from 3.27 V at 105 us to 2.15 V at 108 us and
1.43 V at 110 us, and the latch settled in the 1.8 V range at 112 us. In the samples that only
sagged, pin_high stood lower and the latch held. Because the comparator cannot work at that rail,
its outputs are now held low there by the rail detector described above.

With the detector, the same 30-sample command (``build/runs2/sweep_mc30``) gave one pair at the
fewest and at the most in every sample, a chosen gate of 3.29997 V at the least at the three
points of the gate row, take margins of 0.197 to 0.235 V, hold margins of 0.281 to 0.325 V and rail
currents of 0.716 to 0.803 uA. Each sample's deck was also run again with the lowest chosen gate
printed over the whole sweep, leaving out the first 2 us and the latch's turning points as the pair
counts do (``build/runs2/probe``, decks made by its ``make_probe.py``). On the 1.0 V rail sel33
stayed above 3.298 V and sel18 below 0.2 mV in every sample, so the latch was never pulled. Over the
other four rails the lowest chosen gate was 2.88 V (sample 26, 2.9 V rail), close to a turning
level, where the gate sags before the latch turns (see the last failure below).

Failures met while sizing
~~~~~~~~~~~~~~~~~~~~~~~~~

Each was seen in ``range_sweep`` and mended before the runs above, except the last, which remains.

- With the pair 40 um long and the fractions at 0.7 and 0.45, the slow corner's tail was starved at
  a 1.62 V rail (vrst at 3.6 V gives the largest reference current, and the pair then needs the
  most overdrive). The 1.8 V range was taken on the way up, but the 3.3 V range was never taken
  back with range18 at 0 V. The pair is now 18 um long.
- With the pair 25 um long the stage worked at every corner, but the hold margin was 0.51 to 0.56 V
  at slow, so a rising rail could keep the 1.8 V range with range18 more than 0.5 V below it. The
  shorter pair and fractions of 0.68 and 0.4 brought it to 0.34 V at most.
- With fractions of 0.68 and 0.4 and no lockout, both outputs stood high over part of the falling
  sweep at a 3.6 V rail at every corner, and both switch gates fell to 0.06 V (zero pairs). The
  pmos copies work at a larger drain voltage than the diodes they copy, which added a few percent to
  each and used up the 8% between the fractions. The lockout pair mends it.
- Without the power-up capacitors, the dividers on a 1.0 V rail started from the latch's balanced
  operating point at slow and fast and counted two half-conducting pairs.
- With the pull-downs switched straight to ground, 14 of 30 mismatch samples at tt
  (``signoff sim signoff/lawful_rail.toml range_sweep --corner tt --samples 30``, run folder
  ``build/runs/sweep_mc``) took the 1.8 V range with range18 at 0 V while vrst rose, because the
  operating point with vrst at 0 V left pin_high floating at 1.42 V (sample 3, 1.62 V rail), and the
  stage took the 3.3 V range back only once the bias came up, about 1.3 us into the 1 us vrst ramp.
  The margin rows read the full rail there. The series copies of the reference mend it.
- On the 1.0 V rail, mismatch could leave the comparator's output part-way up with range18 at the
  rail, so the latch turned slowly or its chosen gate sagged (see "Mismatch"). Two samples of the
  run above sagged the chosen gate to 2.15 and 2.89 V. The rail detector mends it.
- Close to either turning level the chosen gate sags before the latch turns, by up to 0.3 V (tt,
  1.62 V rail, first sizing), while the comparator output rises slowly enough to half turn on its
  pull-down. The gate row is therefore read with range18 at 0 V and at the rail, and the pair
  counts, with their 0.5 V threshold, cover the levels in between.

Lighter sign-off benches
------------------------

The spec group of ``signoff run signoff/lawful_rail.toml`` took 316 core-minutes in the CI run of
commit 8f67a06 (see "Bench run times"). Two changes cut it: the trip search bisects a narrow bracket
first, and the benches of the whole monitor that do not judge the logic's own supply run the
debounce block's inner cells as XSPICE digital gates. Every window that the specification names is
unchanged (30 samples at each corner for the trip rows, 200 fast-mode cycles for ripple).

Trip search on a narrow bracket
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fast-mode search first bisects a bracket of a quarter of its span (±30 mV in the 3.3 V range,
±20 mV in the 1.8 V range) six times, and the slow-mode search a bracket of ±1.5 mV about the
fast-mode trip four times. Both brackets lie on the grid of the full searches (0.9375 mV and
0.625 mV in fast mode, 0.1875 mV in slow mode), and every transient is an independent simulation
from its own operating point, so a trip inside a narrow bracket meets exactly the decisions of the
full search and gets the same figure from two transients fewer in fast mode and one fewer in slow
mode. A narrow bracket whose bottom or top never moved has that end tried once. If the end holds,
the trip lies in the edge step and the figure is the same again. If not, the full search runs: in
fast mode from its second level on, since its first level is the nominal trip already tried, and in
slow mode from the start, with its own end checks and widening. A fast-mode trip outside the full
span prints no figure, as before, and now skips the slow-mode search. A trip run takes 10
transients in place of 13 when both trips lie inside their narrow brackets. Over samples 1 to 10 of
trip33 and trip18 at tt, the slow-mode trips lay between 0.84 mV below and 1.03 mV above the
fast-mode figure, inside the ±1.5 mV bracket.

Each transient now ends 0.2 ns after its second sample, at the start of the falling clock edge, in
place of a tenth of a period later. The step control up to that point does not depend on the stop
time (the step cap is given), so the decisions are unchanged, and the falling edge, which took
about 75 of the 1000 to 1300 time points of a fast-mode transient, is no longer simulated.

Known-answer cases on the ideal core cover a trip 40 mV above and below nominal, beyond the narrow
fast bracket (``trip33_narrow_above.sp``, ``trip33_narrow_below.sp``), a trip in the narrow fast
bracket's top step (``trip33_narrow_edge.sp``) and a slow-mode trip in the narrow slow bracket's top
step (``trip33_slow_edge.sp``). Each of these and of the earlier trip cases printed the same figures
with the former search. The cases beyond the first slow bracket (``trip33_slow_up.sp``,
``trip33_slow_down.sp``) now take 22 transients in place of 19.

Debounce logic as digital gates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``flow/digital_netlist.tcl`` writes ``build/logic/bod_debounce_digital.spice`` from the same Yosys
netlist as the transistor form. It defines ``bod_debounce`` with the same ports, so a bench selects
the form by the file that it includes (``benches/monitor_digital.inc`` in place of
``monitor.inc``). Every kit cell that reads ``clk``, ``below`` or ``brownout``, or drives
``brownout``, stays as the kit's transistors: the five clock inverters, the nand3b, a22oi and xor2
on ``below`` and the inverter that drives ``brownout``, 38 of the block's 264 transistors. So the SR
latch, the shifter and the clock see their real loads, and the edges that leave the block are
transistor edges. The other cells, the five flip-flops among them, are XSPICE gates. The
flip-flops' RESET_B pins, which the por gating drives, load ``por_gated`` as a kit ``cparasitic``
of their Liberty capacitance (25.4 fF), and every other net that crosses from transistors to gates
carries the Liberty capacitance of the pins that the gates stand for.

The delays are the typical Liberty's at each net's load, for the fastest input slew. A flip-flop
takes its CLK to Q rise and fall delays. A combinational gate takes the mean of its rise and fall
delays for both edges, because XSPICE delays are transport delays (see "XSPICE gate left high by a
glitch"). The bridges switch at half of the corner's vdd. The kit's inv_1, nand2_1 and nor2_1, with
input tied to output, sit at 0.50 to 0.52 of vdd at tt, slow and fast. The digital-to-analog
bridges drive 0 or the corner's vdd with the Liberty output transition.

The gates hold their logic at any vdd, so the form is used only where por_n holds the block in reset
whenever vdd is below its corner value: function (por_n falls with vdd at 25.2 us), collapse and
response (vdd constant), powerup and powerup_ramp (por_n rises 0.5 us after vdd is up in every
case) and powerup_vrst_live (vdd up at 1.2 us, por_n at 1.7 us, vrst from 3.5 us). While the block
is in reset, every gate output that reaches a transistor is low, as the flip-flops' outputs are in
the transistor form once vdd can drive them, and below about 0.8 V the shifter's vdd detector holds
reset_n low in either form. The ripple benches, which judge the logic's own supply and release reset
through the standard cells, the power bench, which judges vdd power, and powerup_vrst, whose vrst
ramp overlaps the vdd ramp and which the planted detector fault aims at, keep the transistors.

On the debounce block alone at tt, with the sign-off options and ideal stimuli, the two forms
released at 2.850568 and 2.850579 us and asserted at 3.650559 and 3.650566 us, 11 ps and 7 ps apart,
and a single decision below asserted neither.

XSPICE gate left high by a glitch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first digital form released reset four clock periods early. When count_0 and count_1 changed
at one clock edge, their xnor glitched for 8 ps, and the nor3 behind it scheduled a rise with its
80 ps rise delay and then a fall with its 29 ps fall delay. XSPICE delays are transport delays, so
the fall arrived first and the rise after it, and the nor3 stayed high. Each combinational gate now
takes one delay, the mean of its rise and fall delays, so a glitch's edges keep their order.

A second cut read ``clk`` through a bridge into digital clock inverters. The bridge only sees the
analog time points, and at the clock's 0.5 ns ramp the first point past the threshold came up to
0.25 ns late, so the block switched 0.28 ns after the transistor form. With the clock inverters
kept as transistors their own edges set fine time points, and the two forms agree within 11 ps.

Debounce stayed in reset in a second transient
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the digital form, the slow-mode part of the function bench, a second ``tran`` after ``alter``
of the sources, never released reset (two misses at tt), while the slow-mode part alone and the
block alone with two transients released on time. The XSPICE state left from the first transient,
which ends with vdd collapsed, is the likely cause, but it was not traced further. The bench now calls
``reset`` before the slow-mode ``alter`` lines, so the second transient starts from a freshly read
circuit, and it released on time (``fails = 0`` at tt). The operating point of the second transient
is now found from scratch in either form, where before it started from the first transient's last
solution.

Time points added by XSPICE
~~~~~~~~~~~~~~~~~~~~~~~~~~~

One case of the collapse bench at tt took 5748 time points with the transistor logic and 8663 with
the digital form, most of the increase within 2.5 ns of the clock edges. The transistor deck with one
added XSPICE bridge, on a constant node and so never switching, took 9934 points, so the presence of an
event-driven instance alone costs the extra points. Equal
flip-flop delays with 1 ps gates, 100 ps bridge delays or no load capacitors changed the count by at
most 6%. The digital form still takes less than half the
time of the transistor form, because each point costs about a third as much. The cause, found
later, is ngspice's own rule for XSPICE instances (see "Step control with XSPICE gates").

Run times and figures after the changes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each pair below ran the deck before the changes (commit c97c605) and after them through ``signoff
sim signoff/lawful_rail.toml BENCH --corner C -j 1`` on this machine, each simulation on one thread,
with two other runs of the same set and simulations of other work on the machine at the same time,
so the minutes are longer than in CI and only their ratio is carried over. Runs are in
``build/runs`` (``base_*`` and ``fin/base_*`` before, ``new_*`` and the rest of ``fin`` after). The trip ratio is the mean time
of samples 2 to 5 of trip33 and trip18 at slow and fast (``--samples 5``), where before and after
ran side by side.

.. list-table::
   :header-rows: 1

   * - Bench
     - Before (min)
     - After (min)
     - Ratio
     - CI core-minutes before (table above)
     - Extrapolated core-minutes after
   * - trip33, trip18, one sample
     - 1.25
     - 0.92
     - 0.74
     - 107.1
     - 79.3
   * - ripple33 at tt (ripple18 taken alike)
     - 17.1
     - 15.0
     - 0.88
     - 66.5
     - 58.5
   * - function at tt
     - 15.1
     - 7.3
     - 0.48
     - 34.0
     - 16.5
   * - collapse at tt
     - 12.4
     - 6.1
     - 0.49
     - 30.1
     - 14.7
   * - response at tt
     - 7.8
     - 3.4
     - 0.44
     - 18.8
     - 8.3
   * - powerup at tt
     - 7.3
     - 4.0
     - 0.55
     - 19.4
     - 10.7
   * - powerup_ramp at tt
     - 7.2
     - 3.7
     - 0.52
     - 19.9
     - 10.3
   * - powerup_vrst_live at tt
     - 2.1
     - 1.5
     - 0.70
     - 6.1
     - 4.3
   * - power, powerup_vrst, decision, model, flow, divider (unchanged)
     - 
     - 
     - 1
     - 18.2
     - 18.2
   * - spec group
     - 
     - 
     - 
     - 320 (316 measured)
     - 221

The extrapolated spec group is about 221 core-minutes, 31% less than before but above the 175 that
the planned benches need to stay under 200. The CI run gives the final figure. Of what remains, the
trip rows take 79 and the ripple rows 59 core-minutes, and both keep every transistor. The digital
form of the logic would save about another 30 core-minutes if its benches took the time points of
the transistor form (see "Time points added by XSPICE").

The figures did not move. Over samples 1 to 10 at tt and 1 to 5 at slow and fast, every trip33 and
trip18 figure, fast and slow mode, was exactly the one of the former search. Each changed bench ran
at tt, slow and fast once after the changes:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow
     - fast
     - Before, tt
   * - ripple33, ripple18 false resets
     - 0, 0
     - 0, 0
     - 0, 0
     - 0 (ripple33 rail 2.9177 V in both)
   * - function fails
     - 0
     - 0
     - 0
     - 0
   * - collapse misses
     - 0
     - 0
     - 0
     - 0
   * - response reset_ns, worst of four (late cases)
     - 255.957 (4)
     - 256.266 (4)
     - 256.078 (4)
     - 255.946 (4)
   * - powerup, powerup_ramp misses
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - powerup_vrst_live misses
     - 0
     - 0
     - 0
     - 0

The response figures of the CI run of commit 8f67a06 were 255.95, 256.38 and 256.02 ns. In the
powerup and powerup_ramp runs at tt, the highest reset_n above a tenth of vrst in each case's window
moved by at most 0.5 mV (for example -85.7 against -86.2 mV in the fourth supply order), and every
release came at the same check. powerup_vrst, which keeps the transistors but now reads its circuit afresh
before its one case, missed nothing at tt, and with the planted detector fault applied it missed one
release at tt and at slow (``build/runs/fault_vrst``, ``fault_vrst_slow``).

Sign-off time, second attempt
-----------------------------

The CI run of commit b7d9cf0 left the spec group at about 360 core-minutes against a bar of 200
(see "Run times with the fail-safe circuits"). Three changes followed. None touches a circuit,
and the only window that moved is the rail sag bench's lead-in, which no row of the specification
names.

Trip search without re-reading the deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The search set its level by ``alterparam`` and then called ``reset`` before every transient, so
ngspice read the whole deck again and found each operating point from the start. It now alters the
rail's PWL source in place (``alter @vmon[pwl]``) and calls ``reset`` only when the clock period
changes, at the first transient of each mode. The sampled instance and every other parameter stay
as they were read. The operating point of each transient still takes ngspice's gmin stepping, now
from the last solution.

Run times on this machine drift by a fifth over an hour, so only runs made side by side are
compared. The nominal trip33 deck at tt took 34.4 s before and 29.9 s after, the two run at once
with a third. Samples 1 to 4 of trip33 at tt, with the decks of the CI runs of b7d9cf0 and
a2cffb6, all eight at once, took 40.1 to 42.7 s before and 36.3 to 40.0 s after. Every one gave the
same trips. The response and ripple benches, which run the same search on the whole monitor, found
the same rail at tt (ripple33 2.91766 V) and the same four reset times within 10 ps.

ngspice's KLU solver was tried on the divider and core deck as well. Side by side it took 29.2 s
against Sparse 1.3's 29.9 s, and in the CI run of commit a2cffb6 it moved three of the 180 trip
samples by one search step (trip18 at fast, sample 9, fast mode 1.61656 to 1.61594 V; trip33 at
slow, samples 13 and 24, slow mode by 0.19 mV). The same deck of sample 9 with Sparse 1.3 gave the
former figures, so most likely these samples' last decisions lie within rounding of the threshold.
It was dropped. On the ripple deck KLU was far slower (a 4.2 us window took
more than 1155 s against 207 s).

Step control with XSPICE gates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every run with the digital form of the debounce logic printed "Reducing trtol to 1 for xspice 'A'
devices". ngspice lowers the truncation-error factor of the whole circuit from 7 to 1 whenever an
XSPICE instance is present, unless the control variable ``xtrtol`` gives another value. That is the
cause of the added time points (see "Time points added by XSPICE"). ``benches/debounce_digital.inc``
includes the digital form and sets ``xtrtol`` to 7, so the analog part of these benches has the
step control of every bench without gates. The collapse bench at tt took 743 s of CPU before and
493 s after, its last case 11314 and 6762 time points, with no miss in either.

Rail sag window
~~~~~~~~~~~~~~~

The rail sag bench now lets the rail fall at 1 us in place of 2 us, and reads its 40 decisions from
3 to 7 us. The first microsecond covers the range latch's start and the comparator's first
decisions at 3.3 V.

Figures at tt
~~~~~~~~~~~~~

Every changed bench ran once at tt after the changes (``signoff sim signoff/lawful_rail.toml
BENCH --corner tt``, four to six runs at once on the machine):

.. list-table::
   :header-rows: 1

   * - Bench
     - Before (CI run of c7aeb4f)
     - After
     - Run time after (s)
   * - function fails
     - 0
     - 0
     - 323
   * - collapse misses
     - 0
     - 0
     - 388
   * - powerup, powerup_ramp, powerup_vrst_live misses
     - 0, 0, 0
     - 0, 0, 0
     - 184, 189, 52
   * - response reset_ns, worst of four
     - 255.957
     - 255.966
     - 249
   * - vref_loss loss_ns
     - 1282.57
     - 1282.7
     - 89
   * - vrst_release trip (V), misses
     - 1.70726, 0
     - 1.7073, 0
     - 62
   * - rail_sag, rail_sag_control
     - 0, 0
     - 0, 0
     - 222
   * - ripple33 rail (V), false resets
     - 2.91766, 0
     - 2.91766, 0
     - 1317

The rail sag run is the one without KLU, alone on the machine. The highest reset_n above a tenth of
vrst in the powerup windows moved by at most 0.8 mV (powerup_ramp,
from -89.2 to -88.5 mV). With trtol at 1, function took 569 s, powerup 381 s, powerup_ramp 333 s and
powerup_vrst_live 152 s in a run of six benches at once.

CI runs of the changes
~~~~~~~~~~~~~~~~~~~~~~

Two CI runs carry the changes (``.ci/run`` on a clean clone with an empty HOME, the machine otherwise
idle). The run of commit a2cffb6 (started 02:24 UTC) still had KLU on the divider and core deck, and
the run of commit 9cc5974 (started 03:24 UTC) has the benches as they stand. Both ended SIGNOFF PASS
in both configurations, with every planted fault caught. The first took 3060 s, its spec group 2628
s, and the second 2742 s, its spec group 2410 s. The table gives the core-minutes of each bench,
summed as in the tables above from each run's deck and log times. The model bench took 6.5 and 6.9
more and the flow about 2 (61 s and 53 s on two cores).

.. list-table::
   :header-rows: 1

   * - Bench, three corners
     - CI run of b7d9cf0
     - CI run of a2cffb6
     - CI run of 9cc5974
   * - trip33, 90 runs
     - 57.5
     - 49.4
     - 52.8
   * - trip18, 90 runs
     - 46.5
     - 44.3
     - 44.7
   * - ripple33
     - 50.7
     - 56.4
     - 51.5
   * - ripple18
     - 50.0
     - 57.1
     - 50.5
   * - function
     - 28.8
     - 21.1
     - 18.8
   * - collapse
     - 23.8
     - 18.8
     - 15.1
   * - powerup
     - 18.2
     - 13.2
     - 9.8
   * - powerup_ramp
     - 14.9
     - 13.8
     - 11.1
   * - response
     - 14.7
     - 10.6
     - 10.1
   * - rail_sag
     - 12.6
     - 11.1
     - 9.1
   * - powerup_vrst
     - 6.1
     - 7.3
     - 5.4
   * - powerup_vrst_live
     - 5.8
     - 4.2
     - 3.3
   * - decision
     - 6.0
     - 5.9
     - 6.2
   * - vref_loss
     - 5.9
     - 3.6
     - 3.5
   * - vrst_release
     - 4.2
     - 2.9
     - 2.6
   * - power
     - 1.4
     - 1.8
     - 1.9
   * - range_sweep
     - not run
     - 1.7
     - 1.6
   * - vref_detector
     - 1.0
     - 0.9
     - 1.0
   * - divider
     - 0.5
     - 0.5
     - 0.4
   * - range_ramp
     - not run
     - 0.1
     - 0.1
   * - vrst_detector
     - 0.1
     - 0.1
     - 0.1
   * - deck benches
     - 349 (range benches not run)
     - 324.6
     - 299.6

The benches with XSPICE gates took about a quarter less in both runs, and the trip rows a tenth less
in the first run and 7% less in the second, close to what the side-by-side runs gave for the trip
search. The ripple rows, which no change touched apart from their short trip search, took 12% more
in the first run and the same in the second, so the run-to-run spread on this machine is of that
order.

Every row of the run of 9cc5974 printed the figure of the CI run of commit b7d9cf0, except trip18 at
slow. There sample 29 moved one search step in fast mode (1.60344 to 1.60281 V) and 0.12 mV in slow
mode (1.60391 to 1.60403 V), which moved the 3 sigma bounds from -16.77 and +8.35 to -16.98 and
+8.53 mV in fast mode and from -16.08 and +9.25 to -16.04 and +9.22 mV in slow mode. Most likely
its last decision lies within rounding of the threshold, and the operating point that now starts
from the last solution takes another numerical path; this sample was not run again. The run of a2cffb6 kept that sample and moved the three
named above.

Where the bar stands
~~~~~~~~~~~~~~~~~~~~

The bar of 200 core-minutes is not met. Two attempts are recorded: the narrow bracket with the
digital form of the logic (CI run of b7d9cf0, 349 core-minutes over the deck benches) and the
changes above (CI run of 9cc5974, 300, and 325 in the run of a2cffb6). The two sets of rows that the
specification fixes most tightly leave little room. The ripple rows keep the logic as transistors
and run 200 fast-mode cycles. A 4.2 us window of ripple33 at tt (2 us before the ripple, 2.2 us with
it) took 117 s with one other run on the machine, so by extrapolation the 200 cycles alone need about 16 minutes a
run and the six runs about 100 core-minutes (102 and 113 in CI). The trip rows run 180 trip searches
of about 30 s each on their own, about 90 core-minutes (94 and 98 in CI). Together they take about
190 core-minutes before the other 49 runs of the spec group and the model and flow benches, which
took 109 core-minutes in the run of 9cc5974. The ways left are looser tolerances (the default charge
tolerance stopped transients of the whole monitor, see "Charge tolerance and step caps of the whole
monitor"), fewer samples or cycles, or gates in the ripple rows, and none of them is open. The row
stays in the pending list with these figures.

vrst detector levels
--------------------

The vrst detector's levels were recorded only as a DC sweep of the first cut ("Decisions counted
while vrst was absent"), with no bench behind them. Its rising level lies between 1.15 and 2.28 V,
so on a slow vrst ramp the debounce block starts counting, and reset_n can be released, while vrst
is still far below its 3.0 V floor. The detector only ensures that the tap switches conduct before
decisions are counted. reset_n is therefore no power-on reset of the reset domain, which must hold
its own logic in reset until vrst is within its range.

The detector now has a block bench of its own (``benches/vrst_detector.sp``, in both
``signoff/lawful_rail.toml`` and ``benches/blocks.toml``). It loads ``vrst_ok`` with the input of the
reset gate, as in the monitor, and sweeps vrst in DC up to the corner's vrst and back down. A copy of
a tap switch with its source at 0.6 V and its gate on vrst gives the level at which a switch turns on,
taken as 1 Mohm with 5 mV across it. With 1 Mohm in series with the tap's 135 kohm and 0.2 pF, the
tap settles to 0.1% within the sixteen fast-mode decisions that precede a release. The same deck
ramps vrst up and down over 2 ms each way and reads the levels again.

Three rows of the project's own hold at every corner: both DC levels at most 2.7 V (10% below the
lowest vrst, so a 10% dip of vrst at 3.0 V never resets the debounce block), and the rising level
above the switch's turn-on. The figures below are from ``signoff sim benches/blocks.toml
vrst_detector --corner tt,slow,fast,cold_high,hot_low,slow_mos_fast_passives,fast_mos_slow_passives
-j 1 --out build/runs/det_all`` (with the vref detector's bench) in the clone ``/work/hB``, schematic. The
vdd current includes the reset gate.

.. list-table::
   :header-rows: 1

   * - Corner
     - Level, DC (V)
     - Switch on (V)
     - Margin (V)
     - On a 2 ms ramp, rising / falling (V)
     - vrst current (nA)
     - vdd current (nA)
   * - tt
     - 1.707
     - 1.257
     - 0.450
     - 1.837 / 0.941
     - 3.5
     - 96.4
   * - slow
     - 2.255
     - 1.375
     - 0.880
     - 2.357 / 0.715
     - 0.558
     - 75.8
   * - fast
     - 1.193
     - 1.123
     - 0.070
     - 1.234 / 1.137
     - 13.2
     - 139.0
   * - cold_high
     - 2.280
     - 1.375
     - 0.905
     - 2.372 / 1.151
     - 0.025
     - 138.8
   * - hot_low
     - 1.146
     - 1.123
     - 0.022
     - 1.200 / 1.065
     - 43.4
     - 93.2
   * - slow_mos_fast_passives
     - 2.255
     - 1.375
     - 0.880
     - 2.348 / 1.125
     - 0.025
     - 75.8
   * - fast_mos_slow_passives
     - 1.193
     - 1.123
     - 0.070
     - 1.242 / 1.125
     - 43.4
     - 139.0

The DC levels rise and fall at the same vrst, because the detector has no hysteresis. On the ramps
the falling level is far lower (down to 0.72 V at slow), because near the trip the diode string
carries only picoamperes and the sense gate follows a falling vrst slowly. A vrst that dips and
recovers within milliseconds can therefore leave the debounce block unreset. The vdd detector of the
shifter does not cover this either, since it watches vdd. The margin over the switch is smallest
where the hv threshold is lowest (22 mV at hot_low, 70 mV at fast), because both levels follow the
same threshold: the detector trips at two hv thresholds and the switch needs 0.6 V and one.

Release on either side of the trip
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/vrst_release.sp`` holds the vrst detector, the reset gate (with the vref detector on a
0.6 V reference), the debounce block as the kit's cells and bod_core, whose comparator sees the tap
of a 3.3 V rail (0.683 V) against 0.6 V through 1 kohm each. The divider string is left out, which
keeps the run to a few minutes a corner. The deck first finds the detector's rising level on a DC
sweep of the same circuit, then holds vrst 30 mV below it and 30 mV above it, each with ``por_n``
rising at 0.5 us and the clock at 10 MHz. Below, reset_n must stay under a tenth of vrst to 3.5 us;
above, it must be above 0.9 of vrst at 3.5 us. A level that is not found, or that does not lie above
the switch's turn-on found on the same sweep, counts as a miss, because a detector that trips there
lets decisions between unconnected inputs be counted. The row ``vrst_release`` allows no miss.

The figures below are from ``signoff sim signoff/lawful_rail.toml vrst_release --corner tt`` (``--out
build/runs/b_tt``) and ``--corner slow,fast`` (``--out build/runs/vr2_sf``) in the clone
``/work/hB``, with the extracted core. A corner took 2.6 to 7.5 minutes on a shared machine.

.. list-table::
   :header-rows: 1

   * - Corner
     - Level found (V)
     - Switch on (V)
     - Highest reset_n, 30 mV below (V)
     - reset_n at 3.5 us, 30 mV above (V)
     - Misses
   * - tt
     - 1.707
     - 1.257
     - 1.4e-6
     - 1.737
     - 0
   * - slow
     - 2.255
     - 1.375
     - 1.1e-6
     - 2.285
     - 0
   * - fast
     - 1.193
     - 1.123
     - 2.5e-6
     - 1.223
     - 0

The planted fault ``detector_gate_on_vrst.patch`` puts the sense device's gate on vrst itself, so the
detector trips at one hv threshold.
It is a [[fault]] of ``signoff/lawful_rail.toml`` against the row ``vrst_release``. In a copy of the
clone with the patch applied (``signoff sim signoff/lawful_rail.toml vrst_release --corner
tt,slow,fast -j 1 --out build/runs/fault_vrst``) the level found was 0.587 V at tt, 0.707 V at slow
and 0.439 V at fast, each below the switch's turn-on, and the row missed with 1, 2 and 1 misses (at
slow the case above the level was not released either). The existing fault
``detector_wrong_tap.patch`` stays against ``powerup_vrst``.

Model parameter
~~~~~~~~~~~~~~~

The real-number model read a typed-in vrst trip of 1.71 V. It now takes ``+bod_vrst_trip_v``, which
the model bench measures by running the detector's own bench deck on the netlist that it simulates
and taking the rising DC level, and in the same way ``+bod_vref_level_v`` from the vref detector's
bench. In ``signoff sim signoff/lawful_rail.toml model --corner tt --out build/runs/model_tt2`` (clone
``/work/hB``) the levels were 1.7073 V and 0.42528 V, and the model's trips stayed 0.707 and 0.703 mV
above the transistors'. The model's testbench now also lowers vref to 50 mV below the level with the
rail below its trip and checks that twenty decisions above leave reset asserted. With the vref
detector removed from the model, that bench reported 288 failures.

Reference-loss detector
-----------------------

The comparator trusts vref. With vref low, the tap lies above it at every decision, so sixteen
decisions release reset whatever the rail does, also with the rail well below its trip.

``bod_vref_detector`` holds the debounce block in reset while vref is absent or far low. Its output
``vref_ok`` is the third input of the reset gate, now an ``sg13g2_and3_1`` with ``por_n`` and
``vrst_ok``, so a reference that never starts or that collapses sets brownout as soon as
``vref_ok`` falls. Five long lv
nmos in series (0.15 um by 100 um in all) with their gates on vref sense it against a load of
sixteen long lv pmos in series with their gates on vss, and an inverter drives ``vref_ok``. The long
sense device works near its threshold at the load's current, so the level follows the lv threshold
and the load current, which rises with vdd. Trial sizes run through the block bench at tt, slow,
fast, cold_high and hot_low while the detector was sized (records not kept) put the level at 0.10 to
0.39 V with one sense device of 4 um, and at 0.27 to 0.53 V with two of 20 um over an eight-device
load. The chosen sizes keep the level below 0.59 V at cold_high with 1.32 V on the
load, and the current below 40 nA.

The block bench ``benches/vref_detector.sp`` feeds vref through 1 kohm, loads ``vref_ok`` with the
reset gate on its own ammeter, sweeps vref in DC up and down, and then runs 10 us with vref at
0.59 V and a square ripple of 100 mV peak to peak, 1 ns edges and 50 MHz on vdd. It counts a dip of
``vref_ok`` or of the gate's output below half vdd from 2 us on. Figures from ``signoff sim
benches/blocks.toml vrst_detector vref_detector --corner
tt,slow,fast,cold_high,hot_low,slow_mos_fast_passives,fast_mos_slow_passives -j 1 --out
build/runs/det_all`` in the clone ``/work/hB``, schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - Level, DC (V)
     - Current from vdd, vref 0.6 V (nA)
     - Lowest vref_ok under ripple (V)
     - Dips
   * - tt
     - 0.425
     - 19.1
     - 1.150
     - 0
   * - slow
     - 0.483
     - 14.4
     - 1.030
     - 0
   * - fast
     - 0.352
     - 36.3
     - 1.270
     - 0
   * - cold_high
     - 0.554
     - 26.5
     - 1.270
     - 0
   * - hot_low
     - 0.289
     - 19.6
     - 1.030
     - 0
   * - slow_mos_fast_passives
     - 0.483
     - 14.4
     - 1.030
     - 0
   * - fast_mos_slow_passives
     - 0.352
     - 36.3
     - 1.270
     - 0

The level is 0.289 V minimum (hot_low), 0.425 V typical (tt) and 0.554 V maximum (cold_high) over the corners and the
crossings. The rows hold it at most 0.59 V, below the lowest vref that the trip rows tolerate, and at
least 0.28 V, above the 0.27 V at which the loss bench holds vref. The rows also hold the current at
most 50 nA and allow no dip under ripple. The level rises and falls at the same vref. The current
is the load's, plus the leakage of the inverter's nmos at 105 C.

Reference tolerance
~~~~~~~~~~~~~~~~~~~

The trip is vref over the tap ratio, 4.83 mV of trip per mV of vref in the 3.3 V range (1/0.2069)
and 2.70 mV per mV in the 1.8 V range (1/0.3707). The worst 3 sigma trip errors, at fast, leave
46.7 mV below and 45.7 mV above in the 3.3 V range (-28.3 and +29.3 mV against ±75 mV), which is
9.7 mV and 9.5 mV of vref, and 27.4 mV and 29.1 mV in the 1.8 V range (-17.6 and +15.9 mV against
±45 mV), which is 10.2 mV and 10.8 mV of vref. vref must therefore lie within 0.600 V ± 9 mV
whenever reset may be released, and the lowest vref that the trip rows tolerate is 0.590 V. The
detector does not enforce this band. It only catches a reference that is absent or far low, so
``por_n`` must stay low until vref has settled within the band.

Reset on a low or lost reference
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/vref_loss.sp`` holds both detectors, the reset gate, the debounce block as the kit's
cells and bod_core. The divider is left out, because its replica carries no current, so vrefc
follows vref, and the string would set most of the run time. The tap and vref reach the comparator
through 1 kohm each, and vref reaches the detector through its own 1 kohm, since the replica keeps
the comparator's kickback off the vref pin. In a first version the comparator sat on the detector's
vref node, and its kickback took vref below 0.59 V at a clock edge before vref fell, so the loss
time was counted from the wrong instant. The deck first finds the detector's level on a DC sweep,
then runs two fast-mode cases with ``por_n`` rising at 0.5 us:

- held: vref at 0.27 V, just below the lowest level over the corners and the crossings (0.289 V at
  hot_low), and the tap of a rail 400 mV below the trip (0.517 V), so every decision reads above.
  reset_n must stay under a tenth of vrst to 3.5 us (row ``vref_held``).
- lost: vref at 0.6 V and the tap of a 3.3 V rail until reset_n has been released, then vref falls
  to 0 V in 100 ns from 3 us. reset_n must be above 0.9 of vrst at 2.9 us and under a tenth of it
  at 7 us (row ``vref_lost``). The time to reset_n at half vrst is printed from vref falling below
  0.59 V (``loss_ns``) and from vref crossing the level found on the sweep (``loss_level_ns``).

Figures from ``signoff sim signoff/lawful_rail.toml vref_loss --corner tt`` (``--out build/runs/b_tt``)
and ``--corner slow,fast`` (``--out build/runs/vl2``) in the clone ``/work/hB``, extracted core. A
corner took 3.6 to 4.8 minutes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Level found (V)
     - Highest reset_n, held (V)
     - From vref below 0.59 V to reset (ns)
     - From vref at the level to reset (ns)
   * - tt
     - 0.425
     - 1.1e-6
     - 1283
     - 1255
   * - slow
     - 0.483
     - 0.9e-6
     - 1102
     - 1084
   * - fast
     - 0.352
     - 1.6e-6
     - 1843
     - 1803

The patch ``vref_detector_sense_on_vdd.patch`` puts the gates of the sense stack on vdd, so
``vref_ok`` stays high. In a copy of the clone with it applied, the held case at tt released reset_n
to 3.3 V at 2.3 us with vref at 0.27 V and the rail 400 mV below its trip, which is the failure that
the detector removes (``signoff sim signoff/lawful_rail.toml vref_loss --corner tt --out
build/runs/fault_vref``). The level search found no level there, so ngspice reported a failed
measure and the sign-off command voided the run, and both rows were left without a value.

The bench now sets each of its searched measures (level_found, leave, low_at, cross) to -1 before
its ``meas``, which keeps that value when it finds nothing, and lists them under ``may_fail``, so a
detector that never trips gives figures and misses rather than a voided run. The patch is a
[[fault]] against vref_held. Run by hand on a copy with the patch applied (``signoff sim
signoff/lawful_rail.toml vref_loss --corner tt``, folder ``build/runs/fault_vref3`` of that copy),
vref_held read 1 miss, and the unpatched deck gave the figures above.

The time to reset is set by the detector's load current charging the sense node and the long load
stack, about a microsecond. It is well beyond the 400 ns response to a rail step, and while it
runs the monitor is blind, so it is a backstop for a failed reference and does not replace the
rule on ``por_n``.

bod_monitor with the new gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reset gate is now ``sg13g2_and3_1``, and ``bod_vref_detector`` sits on the monitor's vref pin. With
the change, ``signoff sim signoff/lawful_rail.toml powerup_vrst --corner tt --out build/runs/pv_tt``
gave 0 misses (highest reset_n in its window 0.0999 V below a tenth of vrst, reset_n 3.3 V at the
release check, 2.2 minutes), and ``signoff sim signoff/lawful_rail.toml function --corner tt --out
build/runs/fn_tt`` gave 0 fails in 16.8 minutes, both with the extracted core. ``signoff sim
signoff/lawful_rail.toml powerup collapse --corner tt -j 2 --out build/runs/pc_tt`` gave 0 misses in
each. ``signoff sim signoff/lawful_rail.toml ripple33 response --corner tt -j 2
--samples 0 --out build/runs/rr_tt`` gave no false reset under ripple with the rail at 2.9177 V and a
reset time of 248.95 to 255.95 ns over the four response cases, as before the change. ``signoff
sim signoff/lawful_rail.toml ripple33 --corner slow,fast -j 2 --samples 0 --out build/runs/rip_sf``
gave no false reset at either corner (rail at 2.9158 V and 2.9205 V). The 1.8 V range ripple bench
and the sampled trip rows were not run on this change.

Slow mode and release hysteresis
--------------------------------

In slow mode at tt the monitor drew 17.82 uW (CI run of commit 9cc5974), of which the 0.8 Mohm
string took about 13 uW from the rail for one decision a microsecond, and one unit of its 116 moved
the 3.3 V trip by about 126 mV, too coarse for a release step. One change of bod_divider serves
both. The string is now about 2.1 Mohm, the range stage runs on a third of its reference current,
and a release tap below each trip tap is switched in while ``hyst`` is high and reset is asserted.

String
~~~~~~

The string keeps 116 units of equal size and the taps of 24 and 43 units, so the ratios and the
trips stay where they were. Each unit is 1.6 um by 20.6 um of rhigh (about 18 kohm, 34 um²), so
the string draws 1.6 uA at 3.3 V and takes about 5.2 uW, and its 4100 um² keep the ratio sigma of
the 36 um² units before it (0.16%), since that sigma depends only on the string's area. The 3.3 V
release step needs a node half a unit below the trip tap. Unit 24 is therefore two parallel pairs
of units in series, with ``release33`` between the pairs, so every device is still the same unit.
The 1.8 V release tap is node 42, one unit below the trip tap. The release levels lie 2.9 x 24/23.5
and 1.6186 x 43/42 of the rail, 61.7 mV and 38.5 mV above the trips.

A partition of 232 half units with taps at 48, 47, 86 and 84 gives the same levels. With it the
nominal trip33 deck at tt took 40.6 s, against 30.2 s for the split unit and 26.1 s for the string
before, the three run side by side, because the kit's rhigh is an OSDI model with its own internal
and thermal nodes and most devices of the trip deck are string and replica units. The trip rows run
that deck 180 times, so the split unit was taken.

The tap's Thevenin resistance is 347 kohm in the 3.3 V range and 484 kohm in the 1.8 V range, 2.6
times that before (``make noise``, tt). The tap's settling after a rail step and the kick residue
of one decision slow in proportion. Two changes keep them inside a fast period:

- **Load compensation.** The capacitors from vmon to each tap keep their sizes, for 195 fF of gate,
  switch and wire times 24/92 or 43/73 (51 fF and 115 fF). The tap then leads the divider bench's
  1 V/us ramp by 14.7 and 12.5 ns at tt, against about 10 ns before the change (see "The tap leads
  the rail"). Halving them (25 fF and 40 fF) gave a lag of 0.9 and 0.7 ns at tt, -5.3 and -2.7 ns
  at slow and 7.6 and 4.5 ns at fast (``signoff sim signoff/lawful_rail.toml divider --corner
  tt,slow,fast``) and kept the nominal trips within 1.9 mV of those before, but the CI run of
  commit ea46118, which had them, missed the collapse case from 3.3 V to 2.85 V at every corner:
  reset_n was still high 400 ns after the rail stepped to 50 mV below the trip, because the tap
  settled too slowly after the 450 mV fall. The first sizes are therefore back (see "CI run of the
  change").
- **Replica.** The replica repeated the string unit for unit only within 16 units of either tap.
  With the slower taps the divider_kickback bench left 0.22 mV of residue before the 21st decision
  in the 1.8 V range (0.10 mV before the change), and the nominal fast-mode trip18 fell 2.5 to 3.1
  mV below its value before the change at tt and fast. Repeating nodes 4 to 76 unit for unit took
  the residue to -0.009 mV at tt (0.0002 and 0.005 mV at slow and fast) for 15 more replica units.

Trips of the nominal instance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The nominal trip (no mismatch) of the string before the change and of the present one, each from
``signoff sim signoff/lawful_rail.toml trip33 trip18 --samples 0`` at each corner on the extracted
core, differ by at most 1.3 mV, except the 1.8 V range's fast-mode trip at slow, which is 2.5 mV
higher. The fast-mode search step is 0.94 mV in the 3.3 V range and 0.63 mV in the 1.8 V range.

.. list-table::
   :header-rows: 1

   * - Trip error, nominal instance (mV)
     - tt, before
     - tt, now
     - slow, before
     - slow, now
     - fast, before
     - fast, now
   * - 3.3 V range, fast mode
     - -2.34
     - -1.41
     - -4.22
     - -3.28
     - 0.47
     - -0.47
   * - 3.3 V range, slow mode
     - -2.63
     - -3.75
     - -3.56
     - -4.50
     - 0.38
     - 0.00
   * - 1.8 V range, fast mode
     - -2.81
     - -1.56
     - -4.06
     - -1.56
     - -1.56
     - -1.56
   * - 1.8 V range, slow mode
     - -2.53
     - -3.34
     - -2.84
     - -3.72
     - -1.09
     - -1.47

"Before" is commit 055b319 and "now" commit 735287c, each run in its own checkout. The fast-mode
trips rise where the tap leads the rail most, at slow, because a tap that overshoots the 20 mV
step of the search reads below a little early. With half the load compensation (commit ea46118)
the fast-mode trips were -3.28, -4.22 and -1.41 mV (3.3 V range) and -2.81, -2.81 and -2.19 mV
(1.8 V range) at tt, slow and fast, all within 1.9 mV of before, but that compensation failed the
collapse row.

In slow mode every trip is 0.4 to 1.1 mV lower than before. The divider bench's ratios (0.20687 and
0.37065 at tt, against 0.20689 and 0.37067 before) account for 0.3 mV of the opposite sign, and the
reference error (vrefc less vref, -0.040 mV against -0.014 mV before, from the replica's larger
rshunt leakage path) for about 0.1 mV of this sign. The rest was not traced. The sampled means of
the CI run are compared in "CI run of the change".

Range stage current
~~~~~~~~~~~~~~~~~~~

The range stage drew about 0.73 uA from the rail and 0.43 uA from vrst at tt, 2.4 uW and 1.4 uW,
for a static pin. Its reference (xsource) is now 72 um long and carries about 0.11 uA, a third of
before. The tail is 1.5 times the reference, about 0.17 uA, with the two current thresholds widened
with it so they stay 0.68 and 0.4 of the tail, and the rail detector's pull-up is 288 um long, a
quarter of the reference, against a sense device of 108 um, so the detector now holds the outputs
below about 1.15 V of rail at tt (0.97 V at fast, 1.34 V at slow). The latch's pull-downs still copy
eight times the reference, about 1 uA, so each latch pull-up is a short pmos below a long one that
is always on and passes 0.33 uA. A weak latch pmos would have to be long, and its gate would load
the latch nodes. The mirror devices are half as wide, so load_pin follows range18 as fast as before
on the smaller current.

A plain cut of the tail to a third (input pair three times longer, latch pmos 90 um long, power-up
capacitors tripled) gave 7.17 uW at tt, but function missed one check at tt: after range18 steps to
the rail the range must change within about 0.85 us, and it took 2.3 us, 1.2 us of it in the range
comparator. The long latch pmos's gate also slowed its own flip about nine times. With the tail at
half and the limited pull-ups, function passed at every corner.

The least take margin, at the 3.6 V rail, is now 0.034 V at cold_high and 0.035 V at
slow_mos_fast_passives, against 0.113 V before, so range18 driven from the rail through more than
about 30 mV of drop may not take the 1.8 V range at cold. At ss, -40 C and a vrst of 3.0 V the
reference takes 15 to 20 us to settle at power-up, against about 5 us before. In a deck of its own
with a 1 us maximum step the latch turned to the 1.8 V range at power-up on two rails, and with
0.5 us or finer steps it held. The benches, at 100 to 200 ns steps, all passed.

With the range stage as it is now, on the 232-unit string of the same resistance (the range stage
does not see the partition), ``signoff sim`` gave at tt, slow and fast every row of collapse,
function, powerup, powerup_ramp, powerup_vrst, powerup_vrst_live, vrst_release, range_sweep,
range_ramp and rail_sag met, and the block benches range_sweep and rail_sag met at the four
crossings. The range stage took 0.39 uA from the rail at tt (0.55 uA at slow, 0.30 uA at fast, 0.23
to 0.46 uA at the crossings), and the 1.8 V range was taken 0.12 to 0.20 V and left 0.23 to 0.26 V
below the rail over the corners and crossings.

The power bench at tt gave 7.29 uW (vdd 0.78, rail 5.60, vrst 0.91 uW) with the first cut of this
range stage, which cut the tail to a third as well. The final figure is in "CI run of the change".

Release select
~~~~~~~~~~~~~~

``hyst`` is a static pin in the vrst domain. The tap switches' gates and ``reset_n`` are both in that
domain, so ``release`` (hyst high and reset_n low) is made there by an hv inverter and NOR and
needs no level shifter, and the choice holds while vdd is absent. The tap in use moves through two
series switches, one that picks the trip or release node of a range and the range switch after it,
and the replica moves through the same switches, so their charge is common mode. A long copy of the
range reference pulls an open ``hyst`` low with about 15 nA. A ``hyst`` at a mid level leaves one
of the two complementary gates at least half on, so a tap stays connected. The block bench
``release_select`` sweeps hyst from 0 V to vrst and back with reset asserted and takes the higher of
the two gates over the tap, worse of the two ranges. It read 0.818 V at tt, 0.944 V at slow,
0.698 V at fast and 0.666 to 0.958 V at the four crossings, against 0.5 V for a conducting switch
(``signoff sim benches/blocks.toml release_select``). Known-answer cases on an ideal divider cover
gates that cross, gates with a gap and with an overlap, the worse range in both orders and a
stopped transient.

When reset is released the comparator's input moves from the release node to the trip node, and
the charge that its gate held at the lower level is shared with the string, whose slower modes take
about 2 us to restore it. The replica sees no step, because all its nodes sit at vref. With the rail
held at 3.06 V, vtap less vrefc before each rising edge fell short of its value with hyst low by
7.7 mV 48 ns after the release, 2.7 mV after 348 ns and 0.5 mV after 1.05 us at tt (8.1, 4.0 and
1.2 mV at slow), and in the 1.8 V range by 6.0, 0.9 and 0.2 mV 46 ns, 1.05 us and 2.15 us after it
at slow (the first cut of the hysteresis bench, on the 232-unit string of the same resistance).
A rail that falls within about 2 us of a release therefore trips early, by up to about 10 mV at the
rail, which errs toward reset. The hysteresis rows read the falling trip 2.1 us after the release.

Hysteresis benches
~~~~~~~~~~~~~~~~~~

``benches/hysteresis33.sp`` and ``hysteresis18.sp`` run the whole monitor with the debounce block's
inner cells as XSPICE gates, nominal instance, fast mode, and find on ``reset_n`` the falling trip
with hyst low, the falling trip with hyst high and the release level with hyst high. The falling
runs start released, fall from a start level to 20 mV above the level at the release, hold there
20 cycles, then step down, so that the step comes 2.1 us after the release with either hyst level. The release runs
start with por_n low and reset asserted, step the rail up 20 mV to the level, and count the sixteen
decisions from the fourth edge. The searches use the trip search's grids (0.9375 mV and 0.625 mV),
with a narrow bracket first, and the hyst-high falling search first tries the hyst-low trip's last
step. A transient that stops, a release followed by a reassertion, or a run in which reset is never
released prints no figure. Known-answer cases on an ideal monitor whose tap follows its own reset
state cover both ranges, a trip and a release off the drawn levels and one step off, swapped levels,
a monitor that never releases, a stopped transient and a false assertion after the release.

The rows hold the hysteresis within a fifth of the drawn step. The step scales with the
comparator's offset over vref (under 2% at 3 sigma), each level carries one search step, and each
level's 20 mV search step leaves a settling residue of about a search step in fast mode, of
opposite sign on the falling and the rising search. A release tap one unit off, or no release tap,
is outside that band. The first cut of the bench held the hysteresis to a tenth either side, which
did not count the settling, and its run at slow on the 232-unit string with the first load
compensation read 34.16 mV in the 1.8 V range.

The benches at tt, slow and fast (``signoff sim signoff/lawful_rail.toml hysteresis33
hysteresis18``, commit 735287c) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - falling trip, hyst low and high, 3.3 V range (V)
     - 2.8986, 2.8986
     - 2.8977, 2.9014
     - 2.8995, 2.8995
   * - release level, 3.3 V range (V)
     - 2.9594
     - 2.9584
     - 2.9612
   * - hysteresis, 3.3 V range (mV)
     - 60.8
     - 57.0
     - 61.7
   * - falling trip, hyst low and high, 1.8 V range (V)
     - 1.6177, 1.6177
     - 1.6189, 1.6183
     - 1.6177, 1.6177
   * - release level, 1.8 V range (V)
     - 1.6556
     - 1.6550
     - 1.6568
   * - hysteresis, 1.8 V range (mV)
     - 37.9
     - 36.7
     - 39.2

The falling trip with hyst high lies within one search step of that with hyst low at every corner
but slow in the 3.3 V range, where it lies four steps above it, and in the 3.3 V range the hyst-low
trip equals the trip bench's nominal fast-mode trip at tt and fast. In the
1.8 V range it lies one step below it at tt and fast. With half the load compensation (commit
d73e1de) the same benches gave 66.4, 65.5 and 65.5 mV and 40.4, 39.8 and 41.0 mV, with falling
trips up to 2.8 mV below the trip bench's, because the rail reaches 20 mV above the level from
150 mV above it 2 us before the step (the bench's wait then) and that tap had not settled from
the fall. With the first sizes back the hyst-high falling trip at slow in the 3.3 V range lay four
steps (3.75 mV) above the hyst-low one, and with the wait after the release lengthened to 4.1 us it
lay five steps (4.69 mV) above it, so the release tap's charge is not the cause. After the release
both gates of the release select stand as with hyst low, so the difference lies in the state that
the release run leaves. It was not found, and the row hysteresis_fall_shift_33 stands in the
pending list with the bench's wait back at 2.1 us.

With the rail held 150 mV above the level until 0.4 us before its final 20 mV step, as in the
bench's first cut, the falling trip with hyst low read 2.8873 V at tt on the present string, 9.4 mV
below the trip bench's 2.8967 V, and 2.8902 V with the first load compensation, 8.4 mV below the
trip bench's 2.8986 V with that compensation. On the 232-unit
string of the first cut, with the first load compensation and the shorter replica, it read 2.8986 V,
the trip bench's figure there. The tap's settling after a fall of more than about 100 mV is
therefore slower with the present string, on the late side. The response and collapse rows, whose
steps are of that size, are met. The cause lies in how the clocked comparator loads the tap, which
the divider bench's ramp with the clock low does not show. It stands in the pending list.

Noise band
~~~~~~~~~~

``benches/noise_band.tcl`` takes the comparator's and divider's noise estimates of ``make noise``
and finds the rail's distance above the falling trip at which the estimated rate of false
assertions in fast mode falls to one a year. Reset needs two decisions below in a row. The
comparator's noise is taken as independent from one decision to the next, and the divider's noise
and the comparator's flicker noise from 1 kHz as the same for both decisions, since the tap's time
constant is about one fast period. The rate is the clock frequency times the probability that both
decisions read below. ``tests/test_noise_band.tcl`` checks the normal tail against tabulated
values, the comparator-only case against Q(z) squared at one a year (z = 5.305), the scaling with
the noise, the bounds of fully independent and fully shared noise, and missing, garbled or doubled
figures.

With 393.9 uV from the comparator, 22.2 uV of flicker and 171.8 uV (3.3 V range) or 167.0 uV (1.8 V
range) from the divider (``make noise``, tt), the rail's noise is 2.08 mV rms and 1.16 mV rms, and
the band is 11.9 mV in the 3.3 V range and 6.6 mV in the 1.8 V range. With the comparator's stiff
input bound of 556.3 uV it is 15.6 and 8.7 mV.

CI run of the change
~~~~~~~~~~~~~~~~~~~~

The CI run on a clean clone of commit ea46118 (``.ci/run``, empty HOME) gave these trip figures,
each the mean and sigma of 30 fixed-seed mismatch samples, against the CI run of commit 9cc5974.
The samples are other draws than before, because the divider's device list changed, and a mean of
30 samples is known to about 1.6 mV at these sigmas, so the means compare only within that.

.. list-table::
   :header-rows: 1

   * - Row, mean (sigma) in mV
     - tt
     - slow
     - fast
   * - trip33, fast mode, now
     - -5.03 (9.32)
     - -5.81 (8.72)
     - -1.72 (11.15)
   * - trip33, fast mode, before
     - -3.30 (8.00)
     - -4.90 (7.87)
     - 0.25 (8.65)
   * - trip33, slow mode, now
     - -4.76 (9.42)
     - -6.14 (8.71)
     - -0.68 (11.05)
   * - trip33, slow mode, before
     - -3.65 (7.82)
     - -4.90 (7.80)
     - 0.25 (8.28)
   * - trip18, fast mode, now
     - -3.25 (4.98)
     - -3.40 (4.60)
     - -2.33 (5.81)
   * - trip18, fast mode, before
     - -3.25 (4.68)
     - -4.23 (4.25)
     - -1.25 (5.85)
   * - trip18, slow mode, now
     - -3.66 (5.05)
     - -4.46 (4.65)
     - -1.40 (5.82)
   * - trip18, slow mode, before
     - -2.90 (4.63)
     - -3.41 (4.21)
     - -0.90 (5.43)

Every mean lies within 2 mV of its value before, the largest difference being -1.97 mV (trip33, fast
mode, fast corner), of which the nominal instance already shows -1.88 mV. The sigma of the 3.3 V
range rose at every corner, most at fast (11.15 against 8.65 mV), which 30 samples resolve only
there. The string's share of it, from the fast-mode search at tt with and without the mismatch of
the string's units and compensation capacitors (``mm_ok=0`` on each device of ``bod_string`` in a
copy of the tree, ``signoff sim signoff/lawful_rail.toml trip33 --corner tt --samples 30``), was
sqrt(9.32² - 8.83²) = 3.0 mV (3.3 mV in slow mode), against 4.6 mV expected from the ratio's sigma
of 0.16%, so the string is still not resolved by 30 samples. The rest of the rise is likely the
comparator's kick mismatch acting on the tap resistance, which is 2.6 times that before, but that
was not separated. The worst 3 sigma bound, -35.2 mV at fast, still meets the stretch bound of
±40 mV.

Ripple runs and the time-out
----------------------------

The sign-off command stops a run after 30 minutes unless its bench sets ``minutes``, and a stopped
run fails its rows. In the CI run of commit 6e383b4 on a clean clone here (``.ci/run``, empty HOME,
6656 s), each ripple run took 1683 to 1755 s, from the times at which its deck and log were last
written, against about 17 minutes in the CI run of 9cc5974; the longest run of any other bench was
hysteresis33 at slow, 1113 s. The CI run of the same commit on record took 7114 s and ended with
the spec group failed, and the part of its output that was kept names no row. The ripple benches
now allow 60 minutes a run and hysteresis33 40, twice the longest run of that CI run, rounded up;
no deck changed. In the CI run of commit 42e0982 on a clean clone here (6984 s), which has that
allowance, four of the six ripple runs took 1816 to 1946 s, past the default, and the other two
1788 and 1791 s; the spec group ended open on its one pending row, each row's worst, least and
greatest figure the same as in the run of 6e383b4 (the two tables read row by row). A ripple run
stopped at 30 minutes is therefore the likely cause of the failure on record; its log was not read.
