ramp measurement on an ideal divider that holds the 1.8 V range from a rail of 0.8 V to 1.45 V
.param vdd=1.2 vrst=3.3 stuck18=0
.include range_ramp_stand_in.inc
.include deck_end.inc
.end
