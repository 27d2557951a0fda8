response measurement whose four phase transients stop part-way, which must print no reset time and no late count
.param nominal=2.90 range18=0 span=0.12 slow_search=0 vdd=1.2 vrst=3.3 tap_offset=0 stuck_reset=0

* a node whose current flips sign at 0.5 V has no solution while its drive is between
* -0.5 and 1.5 V, that is from 2.525 us on: after the search and the probe, inside every phase
vdrive drive 0 pwl(0 -2 2.3u -2 2.9u 2)
rdrive drive flip 1k
bflip flip 0 i = v(flip) > 0.5 ? 1m : -1m

.include response_stand_in.inc
.include deck_end.inc
.end
