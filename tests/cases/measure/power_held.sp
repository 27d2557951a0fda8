power measurement with reset_n still low, which must print no total
.param reset_level=0 stop_time=30u clock_period=1u clock_high=1.2
.include power_stand_in.inc
.include deck_end.inc
.end
