vrst release measurement on an ideal path, trip 1.5 V above a switch turn-on of 1.2 V
.param trip=1.5 switch_on=1.2 gated=1 released=1
.include vrst_release_stand_in.inc
.include deck_end.inc
.end
