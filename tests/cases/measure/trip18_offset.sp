trip search in the 1.8 V range against an ideal core with a -3 mV input offset
.param nominal=1.62 range18=1 span=0.08 offset=-3m slow_shift=0
.include stand_ins.inc
.param slow_search=1
.include ../../../benches/trip_core.inc
.control
set decision_node = below
.endc
.include ../../../benches/trip_search.inc
.include ../../../benches/trip_print.inc
.include deck_end.inc
.end
