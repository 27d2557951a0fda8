whole monitor with vrst rising over 1 us while vdd and the rail are up, after the core would have released reset
.param range18=0 period=100n
.include ../circuits/bod_monitor.spice
.include ../build/logic/bod_debounce.spice

* one case; vectors of two because ngspice cannot index a vector of one. por_n rises at 1.7 us,
* sixteen decisions later the core would release at about 3.4 us, and vrst rises from 3.5 us
.control
let case_count = 1
let vrst_starts = vector(2) * 0 + 3.5u
let vrst_ramps = vector(2) * 0 + 1u
let vdd_starts = vector(2) * 0 + 0.2u
let vdd_ramps = vector(2) * 0 + 1u
let vmon_starts = vector(2) * 0 + 0.2u
let vmon_ramps = vector(2) * 0 + 1u
let periods = vector(2) * 0 + 100n
let por_delays = vector(2) * 0 + 0.5u
let drive_level = 1
.endc
.include powerup.inc
.end
