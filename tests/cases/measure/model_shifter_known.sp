model bench shifter measurement on an ideal core with a 3 ns shifter and a 0.9 V vdd trip
.param stuck=0
.include model_shifter_stand_in.inc
.include ../../../benches/model_shifter.inc
.include deck_end.inc
.end
