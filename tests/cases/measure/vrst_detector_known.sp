vrst detector measurement on an ideal detector, trip 1.7 V above a switch turn-on of 1.25 V
.param trip=1.7 switch_on=1.25
.include vrst_detector_stand_in.inc
.include deck_end.inc
.end
