rail sag measurement whose first transient stops part-way, so it must print no figure
.param vdd=1.2 vrst=3.3 turn_margin=0.3 only33=0
* a node whose current flips sign at 0.5 V has no solution while its drive is between
* -0.5 and 1.5 V, from 3 us on
vdrive drive 0 pwl(0 -2 8u 2)
rdrive drive flip 1k
bflip flip 0 i = v(flip) > 0.5 ? 1m : -1m
.include rail_sag_stand_in.inc
.include deck_end.inc
.end
