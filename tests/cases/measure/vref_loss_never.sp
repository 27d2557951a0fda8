vref loss measurement with the detector at 0.65 V, above vref, so reset is never released
.param level=0.65 gated=1
.include vref_loss_stand_in.inc
.include deck_end.inc
.end
