vref detector measurement on an ideal detector at 0.585 V whose level rises with the ripple
* the ripple lifts the level over the 0.59 V reference, so both outputs dip
.param level=0.585 shift=0.2
.include vref_detector_stand_in.inc
.include deck_end.inc
.end
