vrst detector measurement with the trip 0.1 V below the switch turn-on, a negative margin
.param trip=1.15 switch_on=1.25
.include vrst_detector_stand_in.inc
.include deck_end.inc
.end
