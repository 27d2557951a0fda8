collapse measurement on an ideal monitor that decides once a microsecond, so every case misses
.param range18=0 sample_period=1u vdd=1.2 vrst=3.3 broken_range=0
.include collapse_stand_in.inc
.include deck_end.inc
.end
