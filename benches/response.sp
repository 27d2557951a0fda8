reset time after a rail step through the trip, 3.3 V range, fast mode
.param nominal=2.90 range18=0 span=0.12 slow_search=0
.include monitor_digital.inc
.include response.inc
.end
