vrst release measurement on a path that never releases, one miss above the trip
.param trip=1.5 switch_on=1.2 gated=1 released=0
.include vrst_release_stand_in.inc
.include deck_end.inc
.end
