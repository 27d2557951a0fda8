model bench shifter measurement on an ideal core whose reset_n never falls
.param stuck=1
.include model_shifter_stand_in.inc
.include ../../../benches/model_shifter.inc
.include deck_end.inc
.end
