power measurement on resistive loads: 12 uW from vdd, 10.89 uW from the rail, 1.089 uW from vrst
.param reset_level=3.3 stop_time=30u clock_period=1u clock_high=1.2
.include power_stand_in.inc
.include deck_end.inc
.end
