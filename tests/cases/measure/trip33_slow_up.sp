trip search against an ideal core whose slow-mode trip lies 4.8 mV above its fast-mode trip, outside the first slow bracket
.param nominal=2.90 range18=0 span=0.12 offset=5m slow_shift=1m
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
