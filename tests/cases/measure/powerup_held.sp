power-up measurement on an ideal monitor that never releases, so every release check misses
.param release_delay=2.5u released=0
.include powerup_stand_in.inc
.include deck_end.inc
.end
