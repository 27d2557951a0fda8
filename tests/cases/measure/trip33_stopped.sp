trip search whose first transient stops part-way
.param nominal=2.90 range18=0 span=0.12 offset=5m slow_shift=0
.include stand_ins.inc
.param slow_search=1
.include ../../../benches/trip_core.inc

* a node whose current flips sign at 0.5 V has no solution while its drive is between
* -0.5 and 1.5 V, from 225 ns on, so ngspice stops on 'timestep too small'
vdrive drive 0 pwl(0 -2 600n 2)
rdrive drive flip 1k
bflip flip 0 i = v(flip) > 0.5 ? 1m : -1m

.control
set decision_node = below
.endc
.include ../../../benches/trip_search.inc
.include ../../../benches/trip_print.inc
.include deck_end.inc
.end
