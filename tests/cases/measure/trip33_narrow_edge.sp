trip search against an ideal core whose trip lies in the top step of the narrow fast bracket, so its top is tried
.param nominal=2.90 range18=0 span=0.12 offset=6.1m slow_shift=0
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
