collapse measurement on an ideal monitor whose 1.8 V range uses the 3.3 V tap, so it never releases and its five cases miss
.param range18=0 sample_period=100n vdd=1.2 vrst=3.3 broken_range=1
.include collapse_stand_in.inc
.include deck_end.inc
.end
