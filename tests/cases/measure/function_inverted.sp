function measurement on an ideal monitor with reset_n of the wrong polarity, so every check misses
.param range18=0 period=100n vdd=1.2 vrst=3.3 ignore_core=0 inverted=1
.include function_stand_in.inc
.include deck_end.inc
.end
