bod_divider range selection while the rail ramps from 0 V to 3.3 V with range18 at 1.2 V
.include $ROOT/circuits/bod_divider.spice
.include range_ramp.inc
.end
