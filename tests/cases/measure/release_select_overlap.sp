release select measurement on an ideal divider: both gates high between 1.0 and 2.3 V of hyst, the worst is at either end
.param vdd=1.2 vrst=3.3 trip_turn=2.3 release_turn=1.0 tap_rail33=0.6 tap_rail18=0.6
vmon33 vmon33 0 2.9
vmon18 vmon18 0 1.62
vrefsource vref 0 0.6
xdivider33 vmon33 0 hyst 0 vref vtap33 vrefc33 vrst 0 bod_divider
xdivider18 vmon18 vmon18 hyst 0 vref vtap18 vrefc18 vrst 0 bod_divider
.include release_select_stand_in.inc
.include deck_end.inc
.end
