function measurement on an ideal monitor that resets at once while the tap is below the reference, vdd is low or por_n is low
.param range18=0 period=100n vdd=1.2 vrst=3.3 ignore_core=0 inverted=0
.include function_stand_in.inc
.include deck_end.inc
.end
