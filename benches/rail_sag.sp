rail sagging from 3.3 V to 2.0 V with range18 held at a fixed level
.include $ROOT/circuits/bod_divider.spice
.include rail_sag.inc
.end
