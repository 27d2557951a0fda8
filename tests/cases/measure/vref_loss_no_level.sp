vref loss measurement with vref_ok never rising, which prints no level and no times
.param level=5 gated=1
.include vref_loss_stand_in.inc
.include deck_end.inc
.end
