decision measurement on an ideal core with a -3 mV threshold that decides 2 ns after the rising clock edge
.param vdd=1.2 vrst=3.3 offset=-3m delay=2n stuck=0
.include decision_stand_in.inc
.include deck_end.inc
.end
