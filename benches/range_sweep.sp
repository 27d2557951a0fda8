bod_divider range selection over a slow sweep of range18
.include $ROOT/circuits/bod_divider.spice
.include $ROOT/circuits/bod_string.spice
.include range_sweep.inc
.end
