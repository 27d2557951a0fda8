bod_divider release select with hyst swept through every level, reset asserted
.include $ROOT/circuits/bod_divider.spice
vmon33 vmon33 0 2.9
vmon18 vmon18 0 1.62
vrefsource vref 0 0.6
rrange33 range33 0 1k
xdivider33 vmon33 range33 hyst 0 vref vtap33 vrefc33 vrst 0 bod_divider
xdivider18 vmon18 vmon18 hyst 0 vref vtap18 vrefc18 vrst 0 bod_divider
.include release_select.inc
.end
