# lawful-rail

lawful-rail is a clocked brown-out monitor for IHP SG13G2 microcontrollers. It watches an I/O rail and
asserts an active-low reset in an always-on 3.3 V domain when the rail falls through 2.90 V (3.3 V
range) or 1.62 V (1.8 V range). A string of rhigh resistors divides the rail, and a dynamic comparator
on the 1.2 V core supply compares the selected tap with a 0.6 V reference once per clock. An SR latch
holds each decision, a small synchronous block debounces the decisions, and a level shifter carries
reset to the reset domain. The reference and the clock (10 MHz in fast mode, 1 MHz in slow mode) come
from the chip. No trim is fitted.

The comparator is the reduced-activity dynamic comparator of "Low Power, Area Efficient Dynamic
Voltage Comparator With Reduced Activity Factor" (Section IV.C). Its precharged nodes discharge against
each other through a cross-coupled pair, so the losing node stops part-way down and is never charged
during evaluation, and a latchless output stage drives the SR latch.

```
 vmon ──┬── bod_divider ────────────────────────────────────────┐
        │   rhigh string, taps 24/116 and 43/116                │ vtap
 range18 ── hv inverter (vmon) ── range shifter (vrst) ── hv tap switches
 vref ───── replica string (both ends on vref) ─────────────────┤ vrefc
                                                                ▼
 clk ─────────────────────────────────────────► bod_comparator ─► bod_srlatch ─ below ─┐
   │                                                                                    │
   └──────────────────────────────────────────► bod_debounce (logic) ◄─────────────────┘
 por_n ───────────────────────────────────────►      │ brownout
                                                bod_shifter (vrst) ──► reset_n
```

## Ports of bod_monitor

| Port | Direction | Level | Function |
|---|---|---|---|
| vmon | input | 0 to 3.6 V | monitored I/O rail, which also feeds the divider |
| range18 | input | 0 or vmon | high selects the 1.8 V range (trip 1.62 V), low the 3.3 V range (trip 2.90 V); static |
| vref | input | 0.6 V | reference from the chip |
| clk | input | vdd | 10 MHz in fast mode, 1 MHz in slow mode, 50% duty |
| por_n | input | vdd | core power-on reset of the debounce block, active low |
| reset_n | output | vrst | reset to the always-on domain, active low |
| vdd, vss | supply | 1.08 to 1.32 V | core supply and ground |
| vrst | supply | 3.0 to 3.6 V | always-on reset domain |

Reset is asserted after two consecutive clocked decisions below the trip and released after sixteen
consecutive decisions above it. It is also asserted while vdd is below about 0.9 V with vrst present,
and at power-up until por_n has risen and sixteen decisions above the trip have been seen. reset_n is
valid only while clk runs. With the clock stopped it holds its last level.

## Results

All figures are from the schematic netlists with the logic as transistors (no layout is drawn yet).
Unless marked otherwise they come from the CI run on a clean clone of commit dd091c6 (`.ci/run`,
`signoff run signoff/lawful_rail.toml`, verdict SIGNOFF OPEN, 1990 s in all). The trip rows give the
mean minus and plus three standard deviations of 30 fixed-seed mismatch samples. `signoff run`
takes those samples at tt only, so the slow and fast trip figures come from
`signoff sim signoff/lawful_rail.toml trip33|trip18 --corner slow|fast` on the same commit (marked
sim). In three of those 120 runs (trip33 slow sample 20, trip33 fast sample 26, trip18 fast sample 8)
ngspice stopped on "timestep too small" at the bottom node of the string, so signoff printed those
rows as not measured. The figures marked 29 are the mean and three standard deviations of the other
29 samples, computed from the run logs.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| trip error, 3.3 V range, fast mode (mV) | within ±75 | −56.0 / +47.6 | −53.2 / +47.7 (sim, 29) | −59.6 / +51.0 (sim, 29) | met at tt, inside the limit at slow and fast (sim) |
| trip error, 3.3 V range, slow mode (mV) | within ±75 | −54.4 / +45.2 | −53.4 / +44.0 (sim, 29) | −57.2 / +48.2 (sim, 29) | met at tt, inside the limit at slow and fast (sim) |
| trip error, 1.8 V range, fast mode (mV) | within ±45 | −33.4 / +28.1 | −30.1 / +28.2 (sim) | −38.7 / +32.8 (sim, 29) | met at tt, inside the limit at slow and fast (sim) |
| trip error, 1.8 V range, slow mode (mV) | within ±45 | −32.8 / +26.7 | −31.8 / +25.1 (sim) | −35.5 / +30.2 (sim, 29) | met at tt, inside the limit at slow and fast (sim) |
| stretch: trip error, 3.3 V range (mV) | within ±40 | −56.0 / +47.6 | | | missed (stretch row, gates nothing) |
| decision time, 2 mV overdrive (ns) | under 5 | 1.47 | 1.94 | 1.30 | met on the schematic, layout not drawn |
| false resets under core-supply ripple, 3.3 V range | 0 | 0 | 0 | 0 | met |
| false resets under core-supply ripple, 1.8 V range | 0 | 0 | 0 | 0 | met |
| reset time after a step through the trip (ns) | at most 400 | 253.7 | 254.0 | 254.2 | met |
| response cases that waited a full clock period | at least 1 | 4 | 4 | 4 | met |
| total power, rail at 3.3 V, slow mode (uW) | at most 25 | 17.5 | | | met |
| whole monitor function, missed expectations | 0 | 0 | 0 | 0 | met |
| collapse cases without reset in 400 ns | 0 | 0 | 0 | 0 | met |
| model against transistors, trip (mV) | within ±10 | | | | not built (pending) |
| logic bench failures, flow violations and slack | 0, 0, ≥ 0 | | | | not built (pending) |

Everything still open is listed in `signoff/pending`: the model, the logic's benches and flow, the
layout of bod_core, the four planted faults, the datasheet, the runs at the crossings of the ranges,
the trip rows at the slow and fast corners, which the sign-off command does not sample, and the
remaining "timestep too small" stops in about one trip run in forty at those corners.
Measurement tests with known answers (`tests/cases/measure`) cover the trip search, the assertion
count, and the power, response, collapse, function and decision measurements.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block; `bod_string.spice` is generated by `bod_string.tcl` |
| rtl/ | `bod_debounce.sv` |
| flow/ | Yosys synthesis onto the kit's standard cells and the script that writes their SPICE netlist |
| benches/ | the sign-off decks and the block benches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | measurement test cases |
| doc/ | design review and design notes |

## Tools

The project needs ngspice, Yosys (with read_slang), tclsh with tcllib, make, the IHP SG13G2 kit under
`$PDK_ROOT` and the sign-off command `signoff`. `signoff run` judges every row of the specification at
the tt, slow and fast corners, and takes the trip rows' 30 mismatch samples at tt. Its last line is
the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

On a fresh machine:

```
make demo    # the whole monitor at typical through power-up, dips and recovery, printing reset_n
make test    # measurement tests, then signoff run on each configuration in signoff/
```

`.ci/run` installs the packages, builds from source and runs `make test`.
