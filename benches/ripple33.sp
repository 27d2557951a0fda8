no false reset under core-supply ripple, 3.3 V range
.param nominal=2.90 range18=0 span=0.12 slow_search=0
.include ripple.inc
.end
