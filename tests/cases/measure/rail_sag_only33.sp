rail sag measurement on an ideal divider that never takes the 1.8 V range
.param vdd=1.2 vrst=3.3 turn_margin=0.3 only33=1
.include rail_sag_stand_in.inc
.include deck_end.inc
.end
