power measurement on a transient that stops before its window ends, which must print no total
.param reset_level=3.3 stop_time=25u clock_period=1u clock_high=1.2
.include power_stand_in.inc
.include deck_end.inc
.end
