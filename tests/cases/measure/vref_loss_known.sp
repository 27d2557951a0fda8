vref loss measurement on an ideal path with the detector at 0.3 V
.param level=0.3 gated=1
.include vref_loss_stand_in.inc
.include deck_end.inc
.end
