whole monitor with vrst rising over 1 us while vdd and the rail are up
.param range18=0 period=100n
.include ../circuits/bod_monitor.spice
.include ../build/logic/bod_debounce.spice

* once before por_n rises and once after the core has released reset
.control
let case_count = 2
let vrst_starts = vector(2) * 0
let vrst_ramps = vector(2) * 0 + 1u
let vdd_starts = vector(2) * 0 + 0.2u
let vdd_ramps = vector(2) * 0 + 1u
let vmon_starts = vector(2) * 0 + 0.2u
let vmon_ramps = vector(2) * 0 + 1u
let periods = vector(2) * 0 + 100n
let por_delays = vector(2) * 0 + 0.5u
let drive_level = 1

let vrst_starts[0] = 0.5u
let por_delays[0] = 2u
let vrst_starts[1] = 3.5u
.endc
.include powerup.inc
.end
