Design notes
============

Each entry is a failure met while the first cut was built, with its cause and the fix now in the
circuit. The block benches named are in ``benches/``.

Level shifter held reset_n high as vdd fell
-------------------------------------------

The first shifter had one weak always-on pull-up on node ``b``, as planned. On a slow fall of vdd
(``shifter_power_sequence.sp``) the pull-down on ``a`` still conducted with 0.6 to 0.9 V on its gate
and outran the weak device, so ``reset_n`` stayed high until vdd was well below the core's working
range. A weak device strong enough to win there would have cost the pull-downs their margin at 1.08 V
against 3.6 V.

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
device below it. At the start of evaluation each precharged node shared its charge with the discharged
input drain below, and the race was decided within the clock edge by the cross pair, the two
evaluation switches and the precharge devices, before the long input pair had drawn much current. A
slow differential ramp on ``bod_core`` with 30 mismatch samples at tt gave an input-referred offset of
about 95 mV rms, and most trip-search samples fell outside their search bracket. Removing the mismatch
of the cross pair, the output stage or the input pair alone left it near 85 to 100 mV, and removing
that of the precharge and evaluation devices left 62 mV.

The input pair now sits directly under the cross pair, over one shared tail switch, so both sides
start together and the input pair sets the discharge currents from the first instant. The same ramp
gave 3.6 mV rms over 30 samples, with the ramp moving 5 mV per decision.
