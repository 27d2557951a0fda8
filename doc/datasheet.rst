lawful-rail brown-out monitor
=============================

lawful-rail watches an I/O rail of an IHP SG13G2 microcontroller and asserts an active-low reset in
an always-on 3.3 V domain when the rail falls through 2.90 V (3.3 V range) or 1.62 V (1.8 V range).
A string of rhigh resistors divides the rail, and a reduced-activity dynamic comparator on the 1.2 V
core supply compares the selected tap with a 0.6 V reference once per clock. An SR latch holds each
decision, a synchronous block debounces the decisions, and a level shifter drives ``reset_n`` in the
reset domain. Reset is asserted after two consecutive decisions below the trip and released after
sixteen consecutive decisions above it, or above a release level 62 mV (3.3 V range) or 38 mV
(1.8 V range) higher while ``hyst`` is high. No trim is fitted.

.. code-block:: text

    vmon ──┬── bod_divider ────────────────────────────────────────┐
           │   rhigh string, trip taps 24/116 and 43/116,          │ vtap
           │   release taps 23.5/116 and 42/116                    │
    range18 ── range comparator (vmon) ── range latch (vrst) ── hv tap switches
    hyst ───── release select (vrst), with reset_n ─────────────────┤
    vref ───── replica string (both ends on vref) ─────────────────┤ vrefc
                                                                   ▼
    clk ─────────────────────────────────────────► bod_comparator ─► bod_srlatch ─ below ─┐
      │                                            (bod_core, drawn)                       │
      └──────────────────────────────────────────► bod_debounce (logic) ◄─────────────────┘
    por_n ── AND3 ─┬ bod_vrst_detector (vrst) ────►      │ brownout
                   └ bod_vref_detector (vref)
                                                   bod_shifter (vrst) ──► reset_n

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - vmon
     - input
     - 0 to 3.6 V
     - monitored rail, which also feeds the divider
   * - range18
     - input
     - 0 or vmon
     - at vmon (within 0.03 V) selects the 1.8 V range, at 0 V (or any level more than 0.5 V below vmon) the 3.3 V
       range; static
   * - hyst
     - input
     - 0 or vrst
     - high adds release hysteresis, low or open releases at the falling trip; static, pulled low
       by about 15 nA
   * - vref
     - input
     - 0.6 V ± 9 mV
     - reference; reset is held while vref is absent or far low
   * - clk
     - input
     - vdd
     - 10 MHz (fast mode) or 1 MHz (slow mode), 50% duty
   * - por_n
     - input
     - vdd
     - core power-on reset of the debounce block, active low; low until vref has settled
   * - reset_n
     - output
     - vrst
     - reset to the always-on domain, active low
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - core supply and ground
   * - vrst
     - supply
     - 3.0 to 3.6 V
     - always-on reset domain

Modes
-----

Three static choices set the monitor's behaviour. Each is made by the integrator at a pin or at the
clock source, and none may change while the monitor is expected to hold reset correctly.

.. list-table::
   :header-rows: 1

   * - Mode
     - Set by
     - Effect
     - Figure and run
   * - 3.3 V range
     - range18 at vss
     - falling trip 2.900 V (tap 24/116)
     - trip error and hysteresis rows below
   * - 1.8 V range
     - range18 at vmon
     - falling trip 1.619 V (tap 43/116)
     - the same
   * - Fast mode
     - clk at 10 MHz
     - assertion within 400 ns of a rail step (258.2 ns worst over the corners)
     - response bench, CI run of ea46118
   * - Slow mode
     - clk at 1 MHz
     - assertion 1.5 to 2.5 us after the crossing, 7.58 uW at tt
     - power bench, CI run of ea46118; phases from ``make model-phases``
   * - No hysteresis
     - hyst at vss or open
     - reset released sixteen decisions above the falling trip
     - trip rows
   * - Release hysteresis
     - hyst at vrst
     - reset released sixteen decisions above the release level, 57 to 62 mV (3.3 V range) and
       37 to 39 mV (1.8 V range) above the falling trip, which does not move
     - hysteresis benches, nominal instance, three corners, commit 735287c

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Core supply vdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Reset domain vrst
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Monitored rail vmon
     - 0
     -
     - 3.6
     - V
   * - Junction temperature
     - -40
     - 27
     - 105
     - C
   * - Reference vref
     -
     - 0.6
     -
     - V
   * - Clock, fast mode
     -
     - 10
     -
     - MHz
   * - Clock, slow mode
     -
     - 1
     -
     - MHz
   * - Load on reset_n
     -
     - 1
     -
     - pF

Every characteristic below was simulated with vref fed through 1 kΩ, clk with 0.5 ns edges through
100 Ω and 1 pF on reset_n. The corners are tt (1.2 V, 27 C, vrst 3.3 V), slow (ss, 1.08 V, -40 C,
vrst 3.6 V, high-resistance and high-capacitance passives) and fast (ff, 1.32 V, 105 C, vrst 3.0 V,
low passives).

Electrical characteristics
--------------------------

The figures come from three kinds of simulation, each named in the table: the extracted core
(bod_core drawn and extracted, capacitance only, with the rest of the monitor as schematic with wire
estimates and the logic as the kit's standard-cell transistors), the schematic, and the model. Unless
a row says otherwise they are from the sign-off run of CI on commit ea46118 (``.ci/run``, which runs
``signoff run signoff/lawful_rail.toml`` and ``signoff run signoff/lawful_rail_core.toml``), whose
divider had half the present load compensation. With the present sizes the nominal fast-mode trips
lie 0.6 to 1.9 mV above that run's and the slow-mode trips within 0.4 mV of them (design notes,
"Trips of the nominal instance"), and the sampled rows were not run again. Trip
errors are each sample's own falling trip minus the nominal trip, over 30 fixed-seed mismatch
samples at each of the three corners (90 in all), and typ is their mean.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Falling trip, 3.3 V range
     - nominal
     -
     - 2.900
     -
     - V
     - design (24/116 of the rail equals 0.6 V)
   * - Trip error, 3.3 V range
     - fast mode, 90 samples
     - -23.0
     - -4.2
     - 25.8
     - mV
     - extracted core
   * - Trip error, 3.3 V range
     - slow mode, 90 samples
     - -21.9
     - -3.9
     - 26.4
     - mV
     - extracted core
   * - Trip error at 3 sigma, 3.3 V range
     - fast mode, worst of three corners (fast)
     - -35.2
     -
     - 31.7
     - mV
     - extracted core
   * - Falling trip, 1.8 V range
     - nominal
     -
     - 1.620
     -
     - V
     - design (43/116 of the rail equals 0.6 V at 1.6186 V)
   * - Trip error, 1.8 V range
     - fast mode, 90 samples
     - -16.6
     - -3.0
     - 13.4
     - mV
     - extracted core
   * - Trip error, 1.8 V range
     - slow mode, 90 samples
     - -15.0
     - -3.2
     - 14.7
     - mV
     - extracted core
   * - Trip error at 3 sigma, 1.8 V range
     - fast mode, worst corner (fast)
     - -19.8
     -
     - 15.1
     - mV
     - extracted core
   * - Hysteresis, hyst low
     -
     -
     - none
     -
     -
     - design (sixteen decisions above the trip release reset)
   * - Hysteresis, hyst high, 3.3 V range
     - fast mode, nominal instance, three corners
     - 57.0
     - 61.7
     - 61.7
     - mV
     - extracted core (hysteresis33 bench, commit 735287c); typ is the drawn step
   * - Hysteresis, hyst high, 1.8 V range
     - fast mode, nominal instance, three corners
     - 36.7
     - 38.5
     - 39.2
     - mV
     - extracted core (hysteresis18 bench, commit 735287c); typ is the drawn step
   * - Divider ratio, 3.3 V range
     - three corners
     - 0.20686
     - 0.20687
     - 0.20688
     -
     - schematic (divider bench)
   * - Divider ratio, 1.8 V range
     - three corners
     - 0.37063
     - 0.37065
     - 0.37067
     -
     - schematic (divider bench)
   * - Comparator threshold
     - vtap minus vrefc, tt
     -
     - -0.35
     -
     - mV
     - extracted core (model bench)
   * - Decision time, 2 mV overdrive
     - fast mode, worse sign, three corners
     - 2.18
     - 2.61
     - 3.67
     - ns
     - extracted core (core configuration)
   * - Shifter's vdd detector trip
     - vdd falling at 20 mV/us, tt
     -
     - 0.79
     -
     - V
     - extracted core (model bench)
   * - vrst detector trip, rising and falling
     - DC sweep, three corners and four crossings
     - 1.15
     - 1.71
     - 2.28
     - V
     - schematic (vrst_detector bench)
   * - vref detector level
     - DC sweep, three corners and four crossings
     - 0.289
     - 0.425
     - 0.554
     - V
     - schematic (vref_detector bench)
   * - vref detector current
     - from vdd, three corners
     - 14.4
     - 19.1
     - 36.3
     - nA
     - schematic (vref_detector bench)
   * - range18 level that takes the 1.8 V range
     - range18 ramped over 100 us through 1 kΩ, below vmon, rails 1.62 to 3.6 V, three corners
       and four crossings
     - 0.03
     - 0.16
     - 0.20
     - V
     - schematic (range_sweep bench)
   * - range18 level that leaves the 1.8 V range
     - range18 ramped over 100 us through 1 kΩ, below vmon, the same
     - 0.23
     - 0.24
     - 0.27
     - V
     - schematic (range_sweep bench)
   * - Range stage current from the rail
     - any range18 level, rails of 1.0 to 3.6 V, three corners and four crossings
     - 0.23
     - 0.39
     - 0.55
     - uA
     - schematic (range_sweep bench)
   * - Model trip minus transistor trip
     - 3.3 V and 1.8 V range, tt
     -
     - 2.34, 0.70
     -
     - mV
     - model against extracted core

.. figure:: plots/trip_spread.png

   Trip error of every mismatch sample at each corner, fast mode, extracted core, with the mean and
   3 sigma bounds and the limits (CI run of commit 8f67a06, ``make plots`` on that run's
   ``spec/values.csv`` and the sample logs beside it). The plot has not been drawn again from the
   CI run of b7d9cf0, whose samples are other mismatch draws because the divider gained devices.

The decision time and the detector trip are from runs without mismatch. The trip rows and the
divider bench use the kit's res, cap and hbt corners with the MOS corner (high-resistance passives
at slow, low at fast).

Timing
------

Reset is asserted after two consecutive decisions below the trip. A decision is formed within 5 ns of
the rising clock edge, held by the SR latch, and sampled by the debounce block on the falling edge.
reset_n then follows brownout through the level shifter. Reset is released after sixteen consecutive
decisions above the trip.

Every response time depends on the clock mode. The 400 ns bound holds in fast mode only. In slow
mode (1 MHz) the assertion takes 1.5 to 2.5 us after the rail crosses the trip, depending on where
the crossing falls in the clock period, and a dip shorter than about two slow periods can pass
without reset. Choose fast mode where the rail can fall faster than the response allows.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Assertion after a rail step through the trip
     - fast mode, 3.3 V range, step from 50 mV above to 50 mV below with a 10 ns edge, four clock
       phases, three corners
     - 248.9
     -
     - 256.4
     - ns
     - extracted core (response bench)
   * - Assertion over every clock phase
     - fast mode, 100 phases of one period
     - 159
     -
     - 258
     - ns
     - model (``make model-phases``)
   * - Assertion over every clock phase
     - slow mode, 100 phases of one period
     - 1513
     -
     - 2503
     - ns
     - model (``make model-phases``)
   * - Assertion after a collapse of the rail
     - fast mode, rail to 0 to 1.4 V, or 50 mV below the trip, with a 10 ns edge
     -
     -
     - 400
     - ns
     - extracted core (collapse bench, every case met)
   * - Release after the rail recovers
     - either mode, sixteen decisions above the trip
     - 15.5
     -
     - 16.5
     - clock periods
     - design
   * - Release after vrst passes its detector trip, or after por_n
     - either mode, sixteen decisions above the trip, 3.3 V range; in the 1.8 V range, counted
       from when the range latch takes the 1.8 V range
     - 15.5
     -
     - 16.5
     - clock periods
     - design
   * - Assertion after vref is lost
     - fast mode, rail at 3.3 V, vref from 0.6 V to 0 V in 100 ns, from vref below 0.59 V, three
       corners
     - 1.10
     - 1.28
     - 1.84
     - us
     - extracted core (vref_loss bench)
   * - Shifter delay, brownout to reset_n
     - 1 pF load, rising brownout, tt
     -
     - 2.96
     -
     - ns
     - extracted core (model bench)
   * - Shifter delay, release
     - 1 pF load, falling brownout, tt
     -
     - 1.91
     -
     - ns
     - extracted core (model bench)

.. figure:: plots/response.png

   Reset after a rail step from 50 mV above to 50 mV below the trip, 3.3 V range, fast mode, tt,
   extracted core (``make curves``, record ``build/records/response.txt``, circuits of commit
   05a2758).

.. figure:: plots/decision.png

   Decision time against overdrive beyond the core's own threshold, fast mode, tt, extracted core
   (``make curves``, the same run).

With the rail falling as a ramp the rail's fall during the response sets how far below the trip it
is when brownout rises. In the model (``make model-ramp``) this was 0.2 mV at 1 V/ms, 22.5 mV at
0.1 V/us and 225 mV at 1 V/us in fast mode, and ten times as much in slow mode.

Power
-----

.. list-table::
   :header-rows: 1

   * - Supply
     - Condition
     - Typ
     - Unit
     - Source
   * - vdd
     - 3.3 V range, rail at 3.3 V, slow mode (1 MHz), tt
     - 0.78
     - uW
     - extracted core
   * - vmon
     - the same
     - 5.90
     - uW
     - extracted core
   * - vrst
     - the same
     - 0.91
     - uW
     - extracted core
   * - Total
     - the same
     - 7.58
     - uW
     - extracted core

The figures are from the CI run of commit ea46118, whose divider differs from the present one only
in its load compensation capacitors, which draw no DC current. The slow mode's total is held to
8 uW by a row of its own. The string (about 2.1 Mohm) draws most of the power, in proportion to
the square of the rail. The range stage adds about 0.39 uA from the rail and about 0.14 uA from vrst,
and the detectors a few tens of nA each. The fast-mode total was 19.90 uW at tt with the 0.8 Mohm
string (CI run of commit d5cd087) and was not measured again.

.. figure:: plots/power.png

   Power against the rail in both ranges, slow mode, tt, extracted core (``make curves``, record
   ``build/records/power_curve.txt``, circuits of commit 05a2758, with the 0.8 Mohm string, before
   the range stage and the detectors; not drawn again).

Noise
-----

ngspice has no periodic noise analysis, so the comparator's noise is an estimate from ``.noise`` at
its evaluation operating points (``make noise``, tt, schematic comparator). It is 394 uV rms at the
comparator's input, with 22 uV of flicker noise from 1 kHz, and the divider adds 172 uV in the
3.3 V range and 167 uV in the 1.8 V range. Referred to the rail this is 2.08 mV rms in the 3.3 V
range and 1.16 mV rms in the 1.8 V range. The trip figures above are from transient simulations, in
which ngspice's devices are silent, so they do not contain this noise.

A rail that rests just above the falling trip can be asserted by noise. Reset needs two decisions
below in a row, so the estimated rate of false assertions in fast mode is the clock frequency times
the probability that two consecutive decisions read below, with the comparator's noise independent
from one decision to the next and the divider's and the flicker noise shared by both
(``benches/noise_band.tcl`` on the record of ``make noise``). It falls below one a year once the
rail is at least the noise band above the instance's own falling trip:

.. list-table::
   :header-rows: 1

   * - Range
     - Rail noise (mV rms)
     - Noise band (mV)
     - Band with the comparator's bound (mV)
     - Source
   * - 3.3 V
     - 2.08
     - 11.9
     - 15.6
     - estimate (``make noise``, tt)
   * - 1.8 V
     - 1.16
     - 6.6
     - 8.7
     - estimate (``make noise``, tt)

The bound takes the comparator's noise with stiff inputs (556 uV) in place of the estimate. In slow
mode the rate is at least ten times lower at the same distance. With hyst low, a false assertion holds reset
for sixteen decisions and then releases. With hyst high, reset is then held until the rail rises
above the release level, 62 mV (3.3 V range) or 38 mV (1.8 V range) above the falling trip, so a rail
that rests between the noise band and the release level stays in reset after a false assertion
until it rises.

Area and layout
---------------

.. figure:: bod_core_layout.png

   bod_core, the comparator, SR latch and level shifter drawn as one core with the input pair
   common-centroid (``make layout-plot``).

bod_core covers 13689 um² (118.5 um by 115.6 um) and passes DRC and LVS in the core configuration of the
CI run of commit b7d9cf0. The divider, both detectors and the debounce logic are not drawn. Summed from the divider's netlist
before spacing, with each rhigh unit's contact heads, the divider's devices take about 10000 um²:
4155 um² of rhigh in the string and 4307 um² in its replica, 940 um² of cmim and 606 um² of gate
area (9061, 1070 and 481 um² by the same sum for the 0.8 Mohm string before the slow mode's power
bar). The stock OpenROAD flow placed the debounce
logic's 29 cells in a 120 um by 120 um core, which the flow's power grid needs rather than the cells.

Application notes
-----------------

range18 is a static pin. Tie it to vss for the 3.3 V range or to vmon for the 1.8 V range, and never
change it while the monitor runs. A comparator on vmon compares range18 with the rail itself, and on
a 100 us ramp the 1.8 V range is taken only once range18 is within 0.03 to 0.20 V of the rail (least
at a 3.6 V rail and cold), so range18 driven from the rail must drop less than 0.03 V. Held still,
range18 can leave the 1.8 V range at a smaller drop than on that ramp, so it must be tied to the
rail. Any lower level, a floating pin pulled to a mid level included, selects the 3.3 V range, the
higher trip, which errs toward reset. range18 draws no DC current, and the stage adds at most 0.55 uA
to the rail at any pin level. A latch on vrst holds the selection and drives the tap switches, so
the selected switch stays fully on while the rail collapses. Below a rail of about 1.15 V (0.97 to
1.34 V over the corners) the comparator's outputs are held low and the latch keeps its state. The
latch starts in the 3.3 V range when vrst rises. In the 1.8 V range it takes the 1.8 V range only
once the range stage's bias has started, several microseconds after vrst rises, and reset is
released sixteen decisions after that.

With range18 held at 1.2 V while the rail ramps from 0 V to 3.3 V over 100 us, the 1.8 V range is
held only between rails of 1.21 to 1.39 V and 1.47 to 1.52 V, below its own 1.62 V trip, at slow
never, and every ramp ends in the 3.3 V range (range_ramp bench, three corners and four crossings).
Reset is asserted in either range at those rails.

hyst is a static pin in the vrst domain. Tie it to vrst for release hysteresis or to vss (or leave
it open, which a pull-down of about 15 nA makes low) for a release at the falling trip. While hyst
is high and reset is asserted, the comparator reads a release tap half a unit (3.3 V range) or one
unit (1.8 V range) below the trip tap of 116, so reset is released only sixteen decisions after the
rail has risen above the release level. The falling trip does not move. A rail that rests within a
few mV of the trip then causes at most one assertion, which stays until the rail rises by the
hysteresis, in place of an assertion and release each time noise or ripple crosses the trip. A
hyst at a mid level still connects one of the two taps.

When reset is released with hyst high, the comparator's input moves from the release tap back to
the trip tap and takes about 2 us to settle on the 2.1 Mohm string. A rail that falls below the trip
within that time is asserted up to about 10 mV early, which errs toward reset. After a rail fall of
more than about 100 mV the tap also takes 1 to 2 us to settle, and the trip read in that time lies
a few mV below the settled trip (design notes, "Release select" and "Hysteresis benches").

reset_n is valid only while clk runs. The decisions are clocked and the debounce counts decisions,
so with the clock stopped the monitor holds its last decision and cannot assert reset, whatever the
rail does. No circuit in the monitor detects a stopped clock. A system that stops the monitor's
clock must hold its own reset, or keep the clock running through any period in which the rail can
fall.

The trip follows vref in the ratio of the divider, 4.83 mV per mV in the 3.3 V range and 2.70 mV per
mV in the 1.8 V range, so the chip's reference error adds to the trip error. The worst 3 sigma trip
errors leave 46.7 mV (low) and 45.7 mV (high) of the 3.3 V range's ±75 mV, that is 9.7 and 9.5 mV of
vref, and 27.4 and 29.1 mV of the 1.8 V range's ±45 mV, that is 10.2 and 10.8 mV of vref. vref must
therefore lie within 0.600 V ± 9 mV whenever reset_n may be released, and por_n must be held low until
vref has settled within that band. The reference side of the comparator is a replica string with
both ends on vref, which draws no current from vref.

The monitor cannot judge the rail without its reference. A reference-loss detector (tens of nA from
vdd) holds the debounce block in reset while vref is below its level of 0.29 to 0.55 V, so a
reference that never starts or collapses asserts reset, 1.1 to 1.8 us after vref falls from 0.6 V
to 0 V in fast mode. It only catches a reference that is absent or far low and does not enforce the
band above.

At power-up reset_n is low until por_n has risen, vrst has passed its detector's trip, vref is
present, and sixteen decisions above the trip have been taken. reset_n is also low, after a delay,
while vdd is below the shifter's detector trip with vrst present. Any supply order can be used.

The vrst detector trips at 1.15 to 2.28 V (three corners and four crossings), only as far as the
tap switches need to conduct, and the release follows sixteen decisions later. On a slow vrst ramp
reset_n can therefore be released while vrst is still far below its 3.0 V floor. reset_n is no
power-on reset of the always-on domain, which needs its own power-on reset up to that level. The
detector has no hysteresis, and a vrst dip that recovers within milliseconds can pass without
resetting the debounce block.

Real-number model
-----------------

``model/bod_monitor_model.sv`` has the ports of the monitor, with vmon, vref and the supplies as
``real``. It reads its parameters as plusargs and stops with the parameter's name if one is missing
or not a number. The values at tt, from the model bench of the CI run of commit ea46118, are:

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Meaning
     - Value at tt
   * - ``+bod_ratio33``
     - tap over rail, 3.3 V range
     - 0.206871
   * - ``+bod_ratio18``
     - tap over rail, 1.8 V range
     - 0.37065
   * - ``+bod_offset_mv``
     - comparator threshold, vtap minus vref (mV)
     - -0.351562
   * - ``+bod_decision_ns``
     - rising clk to a valid decision (ns)
     - 2.611
   * - ``+bod_tap_tau_ns``
     - time constant of the tap (ns)
     - 0
   * - ``+bod_shifter_ns``
     - brownout to reset_n (ns)
     - 2.9605
   * - ``+bod_vdd_trip_v``
     - vdd below which reset_n is low (V)
     - 0.794018

Two more plusargs, ``+bod_vrst_trip_v`` (1.70732 V at tt) and ``+bod_vref_level_v`` (0.425276 V
at tt), give the levels of the vrst detector and of the reference-loss detector, each measured by the
model bench on its detector's own deck. The model holds reset while vref is below the latter.

``+bod_release_ratio33`` and ``+bod_release_ratio18`` (0.202561 and 0.36203 at tt) give the ratios
of the release taps, which the model uses while hyst is high and reset_n is low. The model's release
level was 61.6 mV above its falling trip in the 3.3 V range and 38.6 mV above it in the 1.8 V range
at tt.

The tap time constant is zero because the compensated divider leads the rail by about 15 ns rather
than lagging it, which a first-order lag can't represent. In the CI run of commit ea46118, whose load
compensation was half the present one, the bench measured a lag of 0.87 ns. On fast ramps the model therefore asserts
somewhat later than the transistors (10 mV at 1 V/us). The model's falling trip was 2.34 mV above
the transistors' in the 3.3 V range and 0.70 mV above in the 1.8 V range at tt (CI run of commit
ea46118). It decides at every clock edge whatever vdd is, so
it does not model the comparator at a low core supply.

The debounce block, in the model as in its RTL, is reset by a falling edge of por_n or by a falling
clk edge while por_n is low. A testbench that holds por_n low from time zero must give clk a falling
edge before it releases por_n, or drive por_n low after time zero. Otherwise reset_n stays unknown.

Open limits
-----------

Every row of the specification was met in the CI run of commit ea46118 except the project's
collapse row, which the present load compensation mends (collapse met at every corner with
``signoff sim``), and the sampled trip rows of the present commit were not run before it landed.
The stretch bound of ±40 mV on the 3.3 V range trip error was met there with a worst 3 sigma bound
of 35.2 mV. The slow mode's power is met at 7.58 uW against 8 uW. Four items stand open in
``signoff/pending``: the sign-off time, the tap's settling after a rail fall of more than about
100 mV, the 1.8 V range's nominal fast-mode trip at slow, 2.5 mV above its value before the
present string, and the 3.3 V range's falling trip with hyst high at slow, 3.75 mV above that with
hyst low. The noise above is an estimate and is not part of any row.
