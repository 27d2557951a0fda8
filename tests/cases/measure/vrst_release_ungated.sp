vrst release measurement on a path that releases whatever vrst_ok says, one miss below the trip
.param trip=1.5 switch_on=1.2 gated=0 released=1
.include vrst_release_stand_in.inc
.include deck_end.inc
.end
