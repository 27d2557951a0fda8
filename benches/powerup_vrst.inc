* vrst rising over 1 us while vdd and the rail are up, from the time vrst_begin that the deck gives:
* vdd and the rail ramp from 0.2 us to 1.2 us, and por_n rises 0.5 us after vdd is up, at 1.7 us.
* One case; vectors of two because ngspice cannot index a vector of one.
.control
let case_count = 1
let vrst_starts = vector(2) * 0 + vrst_begin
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
