vrst release measurement with vrst_ok never rising on the sweep, which prints no trip
.param trip=5 switch_on=1.2 gated=1 released=1
.include vrst_release_stand_in.inc
.include deck_end.inc
.end
