* five dividers on rails of 1.0, 1.62, 2.0, 2.9 and 3.6 V; range18 of each rises through 1k
* from 0 V to its rail over 100 us and falls back, and a bare string beside each divider
* gives the string's own rail current; vrst rises over 1 us first, so the latch of the 1.0 V
* rail starts from its power-up state and not from a balanced operating point
.param rise=100u
.csparam rise_time={rise}
.csparam half_vrst={vrst/2}
.csparam rstlevel={vrst}
vrst vrst 0 pwl(0 0 1u {vrst})
vrefsource refsource 0 0.6

vrail100 rail100 0 1.0
vrail162 rail162 0 1.62
vrail200 rail200 0 2.0
vrail290 rail290 0 2.9
vrail360 rail360 0 3.6

.subckt range_case rail vref vrst vss railsource=1
vmeter rail vmon 0
vbare rail bare 0
rref vref vrefin 1k
vpinsource pinsource vss pwl(0 0 5u 0 {5u + rise} {railsource} {15u + rise} {railsource}
+ {15u + 2*rise} 0 {25u + 2*rise} 0)
vpinmeter pinsource pindrive 0
rpin pindrive range18 1k
xdivider vmon range18 0 vrst vrefin vtap vrefc vrst vss bod_divider
xbare bare baretrip33 barerelease33 baretrip18 barerelease18 vss bare vss bod_string
* comparator input gates
xinputp vss vtap vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinputn vss vrefc vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends range_case

xcase100 rail100 refsource vrst 0 range_case railsource=1.0
xcase162 rail162 refsource vrst 0 range_case railsource=1.62
xcase200 rail200 refsource vrst 0 range_case railsource=2.0
xcase290 rail290 refsource vrst 0 range_case railsource=2.9
xcase360 rail360 refsource vrst 0 range_case railsource=3.6

.options method=gear reltol=1e-4
.tran 10n {25u + 2*rise} 0 200n

.control
set num_threads=1
save v(rail100) v(rail162) v(rail200) v(rail290) v(rail360)
foreach rail 100 162 200 290 360
  save v(xcase{$rail}.range18) i(v.xcase{$rail}.vmeter) i(v.xcase{$rail}.vbare) i(v.xcase{$rail}.vpinmeter)
  save v(xcase{$rail}.xdivider.sel33) v(xcase{$rail}.xdivider.sel18)
  save v(xcase{$rail}.xdivider.tap33) v(xcase{$rail}.xdivider.tap18)
  save v(xcase{$rail}.xdivider.replica33) v(xcase{$rail}.xdivider.replica18)
end
run

* a transient that stopped is measured no further
let stop_time = 25u + 2 * rise_time
let finished = time[length(time) - 1] ge stop_time * 0.9999
set finished_text = "$&finished"
if $finished_text gt 0.5

  * A pair conducts when its gate stands more than 0.5 V above its tap. The fewest count
  * needs both devices of a pair to conduct, the most count takes either, and points where
  * a gate moves faster than 1 V/us (a latch flip) are left out of both.
  let fewest = 9
  let most = 0
  let drop = -9
  let worst_margin = -1
  let worst_hold = -1
  let found = 1
  let at_rail = 14.9u + rise_time
  let at_end = 24.9u + 2 * rise_time
  foreach rail 100 162 200 290 360
    let gate33 = v(xcase{$rail}.xdivider.sel33)
    let gate18 = v(xcase{$rail}.xdivider.sel18)
    let settled = (abs(deriv(gate33)) lt 1e6) * (abs(deriv(gate18)) lt 1e6) * (time gt 2u)
    let on33 = gate33 - v(xcase{$rail}.xdivider.tap33) gt 0.5
    let replicaon33 = gate33 - v(xcase{$rail}.xdivider.replica33) gt 0.5
    let on18 = gate18 - v(xcase{$rail}.xdivider.tap18) gt 0.5
    let replicaon18 = gate18 - v(xcase{$rail}.xdivider.replica18) gt 0.5
    let both = on33 * replicaon33 + on18 * replicaon18
    let either = (on33 + replicaon33 gt 0) + (on18 + replicaon18 gt 0)
    let fewest = vecmin(both * settled + 9 * (1 - settled)) * (vecmin(both * settled + 9 * (1 - settled)) lt fewest) + fewest * (vecmin(both * settled + 9 * (1 - settled)) ge fewest)
    let most = vecmax(either * settled) * (vecmax(either * settled) gt most) + most * (vecmax(either * settled) le most)

    * lowest gate of the chosen pair, with range18 at 0 V, at the rail and at 0 V again;
    * close to either turning level the gate sags before the latch turns
    let chosen = gate33 * (gate33 gt gate18) + gate18 * (gate33 le gate18)
    let sag = rstlevel - chosen
    meas tran sag_low find sag at=4.9u
    meas tran sag_high find sag at=$&at_rail
    meas tran sag_end find sag at=$&at_end
    let drop = sag_low * (sag_low gt drop) + drop * (sag_low le drop)
    let drop = sag_high * (sag_high gt drop) + drop * (sag_high le drop)
    let drop = sag_end * (sag_end gt drop) + drop * (sag_end le drop)
    let charge{$rail} = integ(i(v.xcase{$rail}.vmeter) - i(v.xcase{$rail}.vbare))
    let pincharge{$rail} = integ(i(v.xcase{$rail}.vpinmeter))
  end

  * range18 where the 1.8 V range gate passes half of vrst on the way up and down; the 1.8 V
  * range is held down to the second level, so a rising rail keeps it that far above range18
  foreach rail 162 200 290 360
    let taken = -1
    let left = -1
    meas tran taken when v(xcase{$rail}.xdivider.sel18)=half_vrst rise=1
    meas tran left when v(xcase{$rail}.xdivider.sel18)=half_vrst fall=1
    if taken gt 0
      let level = v(xcase{$rail}.range18)
      meas tran taken_level find level at=taken
      let margin = v(rail{$rail})[0] - taken_level
      echo "range_take18_{$rail}_v = $&taken_level"
      echo "range_margin_{$rail}_v = $&margin"
      let worst_margin = margin * (margin gt worst_margin) + worst_margin * (margin le worst_margin)
      if left gt taken
        meas tran left_level find level at=left
        let hold_margin = v(rail{$rail})[0] - left_level
        echo "range_leave18_{$rail}_v = $&left_level"
        echo "range_hold_margin_{$rail}_v = $&hold_margin"
        let worst_hold = hold_margin * (hold_margin gt worst_hold) + worst_hold * (hold_margin le worst_hold)
      else
        let found = 0
      end
    else
      let found = 0
    end
  end

  echo "range_pairs_min = $&fewest"
  echo "range_pairs_max = $&most"
  let gate_low = rstlevel - drop
  echo "range_gate_v = $&gate_low"
  if found gt 0.5
    echo "range_margin_v = $&worst_margin"
    echo "range_hold_margin_v = $&worst_hold"
  end

  * largest rail and pin current, each a mean over 1 us
  linearize charge100 charge162 charge200 charge290 charge360 pincharge100 pincharge162 pincharge200 pincharge290 pincharge360
  let last = length(charge100) - 1
  let start = 2u / (time[1] - time[0])
  let window = 1u / (time[1] - time[0])
  let first = start + window
  let behind = last - window
  let rail_ua = 0
  let pin_ua = 0
  foreach rail 100 162 200 290 360
    let mean = vecmax(charge{$rail}[$&first,$&last] - charge{$rail}[$&start,$&behind]) / 1u * 1e6
    let rail_ua = mean * (mean gt rail_ua) + rail_ua * (mean le rail_ua)
    let pinmean = vecmax(abs(pincharge{$rail}[$&first,$&last] - pincharge{$rail}[$&start,$&behind])) / 1u * 1e6
    let pin_ua = pinmean * (pinmean gt pin_ua) + pin_ua * (pinmean le pin_ua)
  end
  echo "range_rail_ua = $&rail_ua"
  echo "range_pin_ua = $&pin_ua"
end
.endc
