power measurement with a clock of twice the slow-mode period
.param reset_level=3.3 stop_time=30u clock_period=2u clock_high=1.2
.include power_stand_in.inc
.include deck_end.inc
.end
