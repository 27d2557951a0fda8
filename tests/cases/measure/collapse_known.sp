collapse measurement on an ideal monitor that decides 4 ns after each rising clock edge and resets at once
.param range18=0 sample_period=100n vdd=1.2 vrst=3.3 broken_range=0
.include collapse_stand_in.inc
.include deck_end.inc
.end
