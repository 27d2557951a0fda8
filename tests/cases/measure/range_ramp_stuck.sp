ramp measurement on an ideal divider that keeps the 1.8 V range once the rail passes 0.8 V
.param vdd=1.2 vrst=3.3 stuck18=1
.include range_ramp_stand_in.inc
.include deck_end.inc
.end
