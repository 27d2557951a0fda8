power measurement with the fast-mode clock, whose period must read ten times shorter
.param reset_level=3.3 stop_time=30u clock_period=100n clock_high=1.2
.include power_stand_in.inc
.include deck_end.inc
.end
