decision measurement on an ideal core whose output never rises, which must print no decision time
.param vdd=1.2 vrst=3.3 offset=3m delay=1n stuck=1
.include decision_stand_in.inc
.include deck_end.inc
.end
