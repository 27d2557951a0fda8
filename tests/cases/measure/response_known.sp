response measurement on an ideal monitor that decides 4 ns after each rising clock edge and resets at once
.param nominal=2.90 range18=0 span=0.12 slow_search=0 vdd=1.2 vrst=3.3 tap_offset=0 stuck_reset=0
.include response_stand_in.inc
.include deck_end.inc
.end
