vref detector measurement on an ideal detector at 0.45 V that ignores the ripple
.param level=0.45 shift=0
.include vref_detector_stand_in.inc
.include deck_end.inc
.end
