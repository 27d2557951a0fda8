vref detector measurement with vref_ok never rising on the sweep, which prints no level
.param level=5 shift=0
.include vref_detector_stand_in.inc
.include deck_end.inc
.end
