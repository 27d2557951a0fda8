vrst detector measurement with vrst_ok never rising, which prints no trip
.param trip=5 switch_on=1.25
.include vrst_detector_stand_in.inc
.include deck_end.inc
.end
