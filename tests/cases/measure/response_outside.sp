response measurement on an ideal monitor whose tap stays 200 mV above the reference, so the trip search fails and nothing is printed
.param nominal=2.90 range18=0 span=0.12 slow_search=0 vdd=1.2 vrst=3.3 tap_offset=0.2 stuck_reset=0
.include response_stand_in.inc
.include deck_end.inc
.end
