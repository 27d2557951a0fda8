* ideal stand-in for the release select cases: the trip gate falls and the release gate rises
* with hyst, each switching at its own level (trip_turn, release_turn, in V of hyst), and the tap
* sits at tap_rail33 on a rail above 2 V and at tap_rail18 below it
.subckt bod_divider vmon range18 hyst reset_n vref vtap vrefc vrst vss
btrip trip vss v = v(vrst, vss) * (0.5 - 0.5 * tanh((v(hyst, vss) - {trip_turn}) / 0.5))
brelease release vss v = v(vrst, vss) * (0.5 + 0.5 * tanh((v(hyst, vss) - {release_turn}) / 0.5))
btap33 tap33 vss v = v(vmon, vss) > 2 ? {tap_rail33} : {tap_rail18}
btap18 tap18 vss v = v(vmon, vss) > 2 ? {tap_rail33} : {tap_rail18}
rtap vtap vss 1g
rrefc vrefc vss 1g
.ends bod_divider
.include ../../../benches/release_select.inc
