# lawful-rail

lawful-rail is a clocked brown-out monitor for IHP SG13G2 microcontrollers. It watches an I/O rail and
asserts an active-low reset in an always-on 3.3 V domain when the rail falls through 2.90 V (3.3 V
range) or 1.62 V (1.8 V range). A string of rhigh resistors divides the rail, and a dynamic comparator
on the 1.2 V core supply compares the selected tap with a 0.6 V reference once per clock. An SR latch
holds each decision, a small synchronous block debounces the decisions, and a level shifter carries
reset to the reset domain. The comparator, the latch and the level shifter are drawn as one core,
bod_core, and every bench simulates its extracted netlist. The reference and the clock (10 MHz in fast mode, 1 MHz in slow mode) come
from the chip. No trim is fitted.

The comparator is the reduced-activity dynamic comparator of "Low Power, Area Efficient Dynamic
Voltage Comparator With Reduced Activity Factor" (Section IV.C). Its precharged nodes discharge against
each other through a cross-coupled pair, so the losing node stops part-way down and is never charged
during evaluation, and a latchless output stage drives the SR latch.

```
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
```

## Ports of bod_monitor

| Port | Direction | Level | Function |
|---|---|---|---|
| vmon | input | 0 to 3.6 V | monitored I/O rail, which also feeds the divider |
| range18 | input | 0 or vmon | at vmon (within 0.03 V) selects the 1.8 V range (trip 1.62 V); 0 V, or any level more than 0.5 V below vmon, the 3.3 V range (trip 2.90 V); static |
| hyst | input | 0 or vrst | high adds release hysteresis; low or open releases at the falling trip; static, pulled low by about 15 nA |
| vref | input | 0.6 V ± 9 mV | reference from the chip; reset is held while it is absent or far low |
| clk | input | vdd | 10 MHz in fast mode, 1 MHz in slow mode, 50% duty |
| por_n | input | vdd | core power-on reset of the debounce block, active low; must stay low until vref has settled |
| reset_n | output | vrst | reset to the always-on domain, active low |
| vdd, vss | supply | 1.08 to 1.32 V | core supply and ground |
| vrst | supply | 3.0 to 3.6 V | always-on reset domain |

Reset is asserted after two consecutive clocked decisions below the trip and released after sixteen
consecutive decisions above it, or above the release level while hyst is high. It is also asserted,
after a delay, while vdd is below the shifter's vdd detector trip (0.79 V at tt, and lower at the
fast corner) with vrst present, and while vref is absent or far low (below 0.29 to 0.55 V over the
corners), and it is held at power-up until por_n has risen, vrst can drive the tap switches (its
detector trips at 1.15 to 2.28 V), and sixteen decisions above the trip have been seen. reset_n is
no power-on reset of the reset domain, which needs its own below that level. reset_n is valid only
while clk runs. With the clock stopped the monitor holds its last decision and cannot assert reset.

## Modes

| Mode | Set by | Behaviour |
|---|---|---|
| 3.3 V range | range18 at vss | falling trip 2.900 V (24/116 of the rail at vref) |
| 1.8 V range | range18 at vmon | falling trip 1.619 V (43/116) |
| fast mode | clk at 10 MHz | reset within 400 ns of a rail step through the trip |
| slow mode | clk at 1 MHz | reset 1.5 to 2.5 us after the crossing, at most 8 uW at tt |
| no hysteresis | hyst at vss or open | released sixteen decisions above the falling trip |
| release hysteresis | hyst at vrst | released sixteen decisions above a release level about 62 mV (3.3 V range) or 38 mV (1.8 V range) above the falling trip, which does not move |

The figures of each mode are in the results below and in the datasheet (`doc/datasheet.rst`).

## Results

Every figure below is from the CI run on a clean clone of commit ea46118 (`.ci/run` with an empty
HOME, which runs `signoff run signoff/lawful_rail.toml` and `signoff run signoff/lawful_rail_core.toml`),
stopped after the monitor's spec group, except where a row says otherwise. That commit had the
divider's load compensation at half its present sizes and missed the collapse case from 3.3 V to
2.85 V at every corner. The present commit has the first sizes back, and its collapse, hysteresis and
nominal trip runs were made with `signoff sim` (design notes, "Slow mode and release hysteresis").
Its sampled trip rows were not run before it landed.
Every analog bench simulates bod_core extracted from its layout (capacitance only) and the rest of the
monitor as schematic with wire estimates. The ripple, power and powerup_vrst benches run the logic as
the kit's standard-cell transistors. The function, collapse, response, powerup, powerup_ramp,
powerup_vrst_live, vrst_release, vref_loss and hysteresis benches run the debounce block's inner cells
as XSPICE gates around its transistor boundary cells (design notes, "Lighter sign-off benches"). The
trip rows give the mean minus and plus three standard deviations of 30 fixed-seed mismatch samples at
each corner. Corners: tt (1.2 V, 27 C, vrst 3.3 V), slow (ss, 1.08 V, -40 C, vrst 3.6 V, wcs
passives), fast (ff, 1.32 V, 105 C, vrst 3.0 V, bcs passives).

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| trip error, 3.3 V range, fast mode (mV) | within ±75 | −33.0 / +22.9 | −32.0 / +20.4 | −35.2 / +31.7 | met |
| trip error, 3.3 V range, slow mode (mV) | within ±75 | −33.0 / +23.5 | −32.3 / +20.0 | −33.8 / +32.5 | met |
| trip error, 1.8 V range, fast mode (mV) | within ±45 | −18.2 / +11.7 | −17.2 / +10.4 | −19.8 / +15.1 | met |
| trip error, 1.8 V range, slow mode (mV) | within ±45 | −18.8 / +11.5 | −18.4 / +9.5 | −18.9 / +16.1 | met |
| stretch: trip error, 3.3 V range, both modes (mV) | within ±40 | as above | as above | as above | met (stretch row, gates nothing) |
| decision time, 2 mV overdrive (ns), core configuration | under 5 | 2.609 | 3.666 | 2.182 | met |
| false resets under core-supply ripple, 3.3 V range | 0 | 0 | 0 | 0 | met |
| false resets under core-supply ripple, 1.8 V range | 0 | 0 | 0 | 0 | met |
| reset time after a step through the trip (ns) | at most 400 | 257.77 | 258.12 | 258.20 | met |
| response cases that waited a full clock period | at least 1 | 4 | 4 | 4 | met |
| total power, rail at 3.3 V, slow mode (uW) | at most 25 | 7.58 (vdd 0.78, rail 5.90, vrst 0.91) | | | met |
| total power in slow mode, the slow mode's own bar (uW) | at most 8 | 7.58 | | | met |
| clock period of the power bench (ns) | 999 to 1001 | 1000 | | | met |
| model trip minus transistor trip, 3.3 V range (mV) | within ±10 | +2.34 (model) | | | met |
| model trip minus transistor trip, 1.8 V range (mV) | within ±10 | +0.70 (model) | | | met |
| logic bench failures (Icarus) | 0 | 0 | | | met |
| flow violations after routing | 0 | 0 | | | met |
| flow setup slack, worse of slow and fast (ns) | at least 0 | 3.868 | | | met |
| flow hold slack, worse of slow and fast (ns) | at least 0 | 0.149 | | | met |
| whole monitor function, missed expectations | 0 | 0 | 0 | 0 | met |
| collapse cases without reset in 400 ns, present commit (signoff sim) | 0 | 0 | 0 | 0 | met (1 at every corner in the CI run of ea46118) |
| power-up, five supply orders, misses | 0 | 0 | 0 | 0 | met |
| power-up, vrst rising before por_n, misses | 0 | 0 | 0 | 0 | met |
| power-up, vrst rising under a live core, misses | 0 | 0 | 0 | 0 | met |
| power-up, 100 us vdd ramp, misses | 0 | 0 | 0 | 0 | met |
| hysteresis with hyst high, 3.3 V range, present commit (mV) | 49 to 74 | 60.8 | 57.0 | 61.7 | met |
| hysteresis with hyst high, 1.8 V range, present commit (mV) | 31 to 46 | 37.9 | 36.7 | 39.2 | met |
| falling trip with hyst high less hyst low, present commit (mV) | within one step (0.94, 0.63) | 0, 0 | 3.75, -0.63 | 0, 0 | missed at slow in the 3.3 V range, pending |
| divider ratio, 3.3 V range | 0.2064 to 0.2074 | 0.20687 | 0.20686 | 0.20688 | met |
| divider ratio, 1.8 V range | 0.3698 to 0.3716 | 0.37065 | 0.37063 | 0.37067 | met |
| range sweep, fewest and most tap switch pairs conducting | 1 and 1 | 1, 1 | 1, 1 | 1, 1 | met |
| range18 below the rail where the 1.8 V range is taken / left (V) | at most 0.5 | 0.164 / 0.241 | 0.198 / 0.268 | 0.135 / 0.229 | met |
| range stage current from the rail (uA) | at most 2 | 0.39 | 0.55 | 0.30 | met |
| chosen switch gate with range18 at 0 V or the rail (V) | at least 2.7 | 3.30 | 3.60 | 3.00 | met |
| range left at 1.8 V after a 0 to 3.3 V ramp with range18 at 1.2 V | 0 | 0 | 0 | 0 | met |
| decisions above with the rail sagged to 2.0 V, range18 at 0.6 to 1.5 V | 0 | 0 | 0 | 0 | met |
| decisions below over the same sag, range18 tied to the rail | 0 | 0 | 0 | 0 | met |
| vrst detector trip, rising and falling (V) | at most 2.7 | 1.707 | 2.255 | 1.193 | met |
| vrst detector trip above a tap switch's turn-on (V) | at least 0 | 0.450 | 0.880 | 0.070 | met |
| vrst 30 mV below and above its trip, release misses | 0 | 0 | 0 | 0 | met |
| vref detector level (V) | 0.28 to 0.59 | 0.425 | 0.483 | 0.352 | met |
| vref detector current from vdd (nA) | at most 50 | 19.1 | 14.4 | 36.3 | met |
| vref detector dips under core-supply ripple | 0 | 0 | 0 | 0 | met |
| vref held at 0.27 V, rail 400 mV below its trip, release misses | 0 | 0 | 0 | 0 | met |
| vref lost with reset released, misses | 0 | 0 | 0 | 0 | met |

The trip samples are not those of runs before the slow mode's string: its divider has other devices,
which changes every sample's mismatch draws. The means lie within 2 mV of those of the CI run of
commit 9cc5974 at every corner, and the sigma of the 3.3 V range rose, most at fast (design notes,
"CI run of the change").

The decision time is the worse of the two signs. The logic and flow rows are not analog corners: the
logic bench runs the model's self-checking testbench and a reset test in Icarus, and the flow bench
runs the stock OpenROAD flow on the debounce logic and times it at the kit's slow and fast corners
with a 5% derate. The model rows compare the model's falling trip in Icarus, with parameters from
block simulations in the same run, with the transistors' trip of the whole monitor at tt.

Up to commit d5cd087 the power bench ran the monitor with its fast clock by mistake, and gave
19.90 uW at tt (design notes, "Power bench ran in fast mode").

In the same CI run the core's own configuration passed DRC (no violation) and LVS, with an area of
13689 um², caught its planted layout fault (a crossed input-pair drain) and ended SIGNOFF PASS. The
monitor's configuration was stopped after its spec group, before its five planted faults ran, once
the collapse miss was seen. Its spec group summed about 526 core-minutes of deck benches, on a
machine that other runs loaded at the same time, of which the trip rows took 182, the ripple rows
123 and the new hysteresis rows 92. The earlier CI run of commit 9cc5974 took about 300 against a
bar of 200, which stays open in `signoff/pending` (design notes, "Where the bar stands"). `make test`
prints that list first.

The block benches run outside CI through `make blocks` (tt) and `make crossings` (the four crossings
of the ranges), from `benches/blocks.toml`. Measurement tests with known answers
(`tests/cases/measure`) cover the trip search, the assertion count, and the power, response,
collapse, function, power-up, decision, hysteresis, release select and model bench measurements (the
trip search and seven of the others also with a transient that stops). `tests/test_noise_band.tcl`
covers the noise band arithmetic of `benches/noise_band.tcl`. `tests/test_model_figures.tcl` covers the model
bench's reading of figures, `tests/cases/model` the model's parameter checks and known-answer
trips, `tests/flow` the flow bench's reading of the flow's reports, `doc/plots/test_plots.tcl` the
plot scripts' reading of records, and `tests/rules` the project's own measurement of the kit's
rules LU.b and the wide-line spacing (`layout/rules.py`), which runs on the core's GDS in CI.

The datasheet is `doc/datasheet.rst`.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block; `bod_string.spice` (the divider string and its replica) is generated by `bod_string.tcl` |
| layout/ | `bod_core.tcl` (Magic, writes the core's GDS), `rules.py` (LU.b and wide-line spacing), `plot.py` (the layout picture) |
| rtl/ | `bod_debounce.sv` |
| model/ | `bod_monitor_model.sv`, the real-number model of the whole monitor |
| tb/ | SystemVerilog testbenches of the model and the debounce logic, and the model's records |
| flow/ | Yosys synthesis onto the kit's standard cells, the scripts that write their SPICE netlist and their XSPICE digital form; the stock OpenROAD flow's script, configuration and SDC for the debounce logic |
| benches/ | the sign-off decks, the model bench, the logic bench, the block benches and their configuration `blocks.toml` |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| tests/ | measurement test cases, model and flow report tests, rule tests and planted faults |
| doc/ | datasheet, design review, design notes, the layout picture and the datasheet's plots |

## Tools

The project needs ngspice, Yosys (with read_slang), Icarus Verilog 13 (`iverilog -g2012`), tclsh with
tcllib, make, Magic, netgen, KLayout with its Python module (`$PYTHON_EXE`), OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME`, gnuplot (Debian's gnuplot-nox) for the plots, the IHP SG13G2 kit under `$PDK_ROOT` and the sign-off
command `signoff`. `signoff run` judges every row of the specification at the tt, slow and fast corners, and
takes the trip rows' 30 mismatch samples at each of them. For bod_core it also requires zero DRC
errors and an LVS match. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

On a fresh machine:

```
make demo        # the whole monitor at typical through power-up, dips and recovery, printing reset_n
make layout      # the core's GDS under build/layout
make test        # measurement and rule tests, the rules on the core, then signoff run on each configuration
make blocks      # block benches at tt, record in build/records/blocks.txt
make crossings   # the shortest bench of each block at the crossings, record in build/records/crossings.txt
make model-ramp model-phases model-ripple   # the model's long records in build/records, with its tt parameters
make noise       # the comparator's noise estimate and the divider's noise check, record in build/records/noise.txt
make curves      # the datasheet's curves at tt, records in build/records
make plots       # the PNGs in doc/plots from those records and a sign-off run's values.csv
```

`.ci/run` installs the packages, builds from source and runs `make test`.
