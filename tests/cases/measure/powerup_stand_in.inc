* ideal stand-in and two supply orders for the power-up measurement cases; each case sets the
* parameters: release_delay is the time constant that delays release after the monitor is ready
* (0 releases at once), and released 0 keeps reset_n low
.param vdd=1.2 vrst=3.3 range18=0 period=100n
.subckt bod_monitor vmon range18 hyst vref clk por_n reset_n vdd vss vrst
bready ready vss v = (v(vmon, vss) > 2.9 && v(por_n, vss) > 0.6 && v(vrst, vss) > 1.0) ? 1 : 0
rdelay ready delayed {release_delay > 0 ? 1k : 1m}
cdelay delayed vss {release_delay > 0 ? release_delay / 1k : 1f}
breset reset_n vss v = ({released} > 0.5 && v(delayed, vss) > 0.5) ? v(vrst, vss) : 0
.ends bod_monitor
.subckt sg13g2_buf_4 x a vdd vss
bx x vss v = v(a, vss) > v(vdd, vss) / 2 ? v(vdd, vss) : 0
.ends sg13g2_buf_4

.control
let case_count = 2
let vrst_starts = vector(2) * 0
let vrst_ramps = vector(2) * 0 + 1u
let vdd_starts = vector(2) * 0
let vdd_ramps = vector(2) * 0 + 1u
let vmon_starts = vector(2) * 0
let vmon_ramps = vector(2) * 0 + 1u
let periods = vector(2) * 0 + 100n
let por_delays = vector(2) * 0 + 0.5u
let drive_level = 1

* vdd, vrst, rail
let vdd_starts[0] = 0.2u
let vrst_starts[0] = 1.7u
let vmon_starts[0] = 3.2u

* vdd, rail, vrst
let vdd_starts[1] = 0.2u
let vmon_starts[1] = 1.7u
let vrst_starts[1] = 3.2u
.endc
.include ../../../benches/powerup.inc
