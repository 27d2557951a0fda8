release select measurement whose transient stops part-way, so it must print no figure
.param vdd=1.2 vrst=3.3 trip_turn=1.65 release_turn=1.65 tap_rail33=0.6 tap_rail18=0.6
vmon33 vmon33 0 2.9
vmon18 vmon18 0 1.62
vrefsource vref 0 0.6
xdivider33 vmon33 0 hyst 0 vref vtap33 vrefc33 vrst 0 bod_divider
xdivider18 vmon18 vmon18 hyst 0 vref vtap18 vrefc18 vrst 0 bod_divider
* a node whose current flips sign at 0.5 V has no solution while its drive is between
* -0.5 and 1.5 V, from 25 us on, so ngspice stops on 'timestep too small'
vdrive drive 0 pwl(0 -2 40u 2)
rdrive drive flip 1k
bflip flip 0 i = v(flip) > 0.5 ? 1m : -1m
.include release_select_stand_in.inc
.include deck_end.inc
.end
