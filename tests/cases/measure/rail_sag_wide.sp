rail sag measurement on an ideal divider that takes the 1.8 V range within 0.6 V of the rail
.param vdd=1.2 vrst=3.3 turn_margin=0.6 only33=0
.include rail_sag_stand_in.inc
.include deck_end.inc
.end
