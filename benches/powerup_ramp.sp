whole monitor with vdd ramping over 100 us after vrst and the rail, slow mode
.param range18=0 period=1u
.include ../circuits/bod_monitor.spice
* the debounce block's inner cells as digital gates: por_n stays low until vdd has been at its
* corner for 0.5 us (design notes, "Debounce logic as digital gates")
.include debounce_digital.inc

.control
* one case; vectors of two because ngspice cannot index a vector of one
let case_count = 1
let vrst_starts = vector(2) * 0 + 0.2u
let vrst_ramps = vector(2) * 0 + 1u
let vmon_starts = vector(2) * 0 + 0.2u
let vmon_ramps = vector(2) * 0 + 1u
let vdd_starts = vector(2) * 0 + 1.5u
let vdd_ramps = vector(2) * 0 + 100u
let periods = vector(2) * 0 + 1u
let por_delays = vector(2) * 0 + 0.5u
let drive_level = 1
.endc
.include powerup.inc
.end
