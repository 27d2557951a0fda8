falling trip of the 3.3 V range
.param nominal=2.90 range18=0 span=0.12 slow_search=1
.include trip_core.inc
.control
set num_threads=1
set decision_node = below
save v(below)
.endc
.include trip_search.inc
.include trip_print.inc
.end
