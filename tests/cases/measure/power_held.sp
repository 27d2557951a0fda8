power measurement with reset_n still low, which must print no total
.param reset_level=0 stop_time=30u
.include power_stand_in.inc
.end
