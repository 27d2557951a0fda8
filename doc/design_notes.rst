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

With either integration method, runs still stopped now and then on "timestep too small" at one of
the lowest nodes of the main string (n1, n2, n11, n13 or n17), always within a few nanoseconds of a
rail step or a rising clock edge: one trip search in thirty at tt or at the slow corner, the trip
search inside both ripple benches at tt, and the function bench at tt and at the fast corner. Looser
tolerances (``abstol=1e-10``, ``vntol=1e-5``), ``trtol=10`` or the trapezoidal method each moved the
failure to another sample or another time rather than removing it. A likely cause, not shown by a
run, is the string's stiffness: the kit's rhigh model puts a contact resistance of about 30 ohm at each
end of every unit, in front of internal nodes with the unit's own small capacitance, so a step of 2 ns
(the default cap of a 50th of the search's 100 ns transient) that runs into a clock edge has to
shrink by many decades. Every transient now caps its step at 0.5 ns, or at a 200th of the clock period
in the trip searches. With that cap the three failing trip runs that were run again went through, with
figures within 1 mV of those of the same samples under other settings, and the whole CI run passed.
The problem is not closed: the trip benches run by hand at the slow and fast corners with 30 samples
each still stopped in 3 of 120 runs, each time at the bottom node of the string 1 to 3 ns after a
rising clock edge. The trapezoidal method and the looser
tolerances were kept. 0.1 nA and 10 uV lie far below the string's 3 uA and the 0.1 mV that a trip
search resolves at the tap.

Lumped replica did not track the tap
------------------------------------

A replica of the tap's Thevenin resistance with one lumped capacitor matches the tap only at low
frequency. The comparator's kickback settles on the distributed string with a different time course,
so the residue at the next decision is not common mode and differs between fast and slow mode. The
reference now reaches the comparator through a full copy of the string
with both ends on vref, so it draws no current and matches the tap's impedance at every frequency.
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
