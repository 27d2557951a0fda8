vref loss measurement on a path that ignores vref_ok, which misses in both cases
.param level=0.3 gated=0
.include vref_loss_stand_in.inc
.include deck_end.inc
.end
