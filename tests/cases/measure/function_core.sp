function measurement on an ideal monitor that ignores vdd and por_n, so three checks miss
.param range18=0 period=100n vdd=1.2 vrst=3.3 ignore_core=1 inverted=0
.include function_stand_in.inc
.include deck_end.inc
.end
