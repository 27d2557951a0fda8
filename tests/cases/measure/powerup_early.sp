power-up measurement on an ideal monitor that releases as soon as it is ready, so every window misses
.param release_delay=0 released=1
.include powerup_stand_in.inc
.include deck_end.inc
.end
