falling trip of the 1.8 V range
.param nominal=1.62 range18=1 span=0.08 slow_search=1
.include trip_core.inc
.control
set num_threads=1
set decision_node = below
save v(below)
.endc
.include trip_search.inc
.include trip_print.inc
.end
