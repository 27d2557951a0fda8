vrst release measurement with the trip 0.2 V below the switch turn-on, one miss
.param trip=1.0 switch_on=1.2 gated=1 released=1
.include vrst_release_stand_in.inc
.include deck_end.inc
.end
