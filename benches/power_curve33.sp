power against the rail, 3.3 V range, slow mode
.param range18=0
.control
let rails = vector(6)
let rails[0] = 2.8
let rails[1] = 3.0
let rails[2] = 3.2
let rails[3] = 3.3
let rails[4] = 3.4
let rails[5] = 3.6
.endc
.include power_curve.inc
.end
