power-up measurement on an ideal monitor that releases 1.7 us after it is ready
.param release_delay=2.5u released=1
.include powerup_stand_in.inc
.include deck_end.inc
.end
