no false reset under core-supply ripple, 1.8 V range
.param nominal=1.62 range18=1 span=0.08 slow_search=0
.include ripple.inc
.end
