power measurement with the clock stopped low, which must print no clock period
.param reset_level=3.3 stop_time=30u clock_period=1u clock_high=0
.include power_stand_in.inc
.include deck_end.inc
.end
