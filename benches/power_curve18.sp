power against the rail, 1.8 V range, slow mode
.param range18=1
.control
let rails = vector(6)
let rails[0] = 1.5
let rails[1] = 1.6
let rails[2] = 1.7
let rails[3] = 1.8
let rails[4] = 1.9
let rails[5] = 2.0
.endc
.include power_curve.inc
.end
