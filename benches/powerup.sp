whole monitor through the supply orders other than vrst, rail, vdd
.param range18=0 period=100n
.include ../circuits/bod_monitor.spice
* the debounce block's inner cells as digital gates: por_n stays low until vdd has been at its
* corner for 0.5 us in every case (design notes, "Debounce logic as digital gates")
.include debounce_digital.inc

* cases: five orders of vrst, vdd and the rail, then vrst rising over 10 us with vdd and the
* rail up, once before por_n rises and once after release
.control
let case_count = 5
let vrst_starts = vector(5) * 0
let vrst_ramps = vector(5) * 0 + 0.5u
let vdd_starts = vector(5) * 0
let vdd_ramps = vector(5) * 0 + 0.5u
let vmon_starts = vector(5) * 0
let vmon_ramps = vector(5) * 0 + 0.5u
let periods = vector(5) * 0 + 100n
let por_delays = vector(5) * 0 + 0.5u
let drive_level = 1

* vdd, vrst, rail
let vdd_starts[0] = 0.2u
let vrst_starts[0] = 0.7u
let vmon_starts[0] = 1.2u

* vdd, rail, vrst
let vdd_starts[1] = 0.2u
let vmon_starts[1] = 0.7u
let vrst_starts[1] = 1.2u

* rail, vdd, vrst
let vmon_starts[2] = 0.2u
let vdd_starts[2] = 0.7u
let vrst_starts[2] = 1.2u

* rail, vrst, vdd
let vmon_starts[3] = 0.2u
let vrst_starts[3] = 0.7u
let vdd_starts[3] = 1.2u

* vrst, vdd, rail
let vrst_starts[4] = 0.2u
let vdd_starts[4] = 0.7u
let vmon_starts[4] = 1.2u
.endc
.include powerup.inc
.end
