* hyst rises from 0 V to vrst over 20 us and falls back with reset_n low, so release follows
* hyst; the lower of the two switch gates of a range may fall, but the higher must stay 0.5 V
* above the tap, or the comparator reads a floating node
.csparam sweep_start=2u
.csparam sweep_end=42u
vrst vrst 0 {vrst}
vunused vunused 0 {vdd}
vhyst hyst 0 pwl(0 0 2u 0 22u {vrst} 42u 0)
.options method=gear reltol=1e-4
.tran 20n 42u 0 20n

.control
set num_threads=1
save v(xdivider33.trip) v(xdivider33.release) v(xdivider33.tap33)
save v(xdivider18.trip) v(xdivider18.release) v(xdivider18.tap18)
run

* a transient that stopped is measured no further
let finished = time[length(time) - 1] ge sweep_end * 0.9999
set finished_text = "$&finished"
if $finished_text gt 0.5
  let trip33 = v(xdivider33.trip)
  let release33 = v(xdivider33.release)
  let higher33 = trip33 * (trip33 ge release33) + release33 * (trip33 lt release33)
  let trip18 = v(xdivider18.trip)
  let release18 = v(xdivider18.release)
  let higher18 = trip18 * (trip18 ge release18) + release18 * (trip18 lt release18)
  let over33 = higher33 - v(xdivider33.tap33)
  let over18 = higher18 - v(xdivider18.tap18)
  meas tran select_over33 min over33 from=$&sweep_start to=$&sweep_end
  meas tran select_over18 min over18 from=$&sweep_start to=$&sweep_end
  let worst = select_over33 * (select_over33 le select_over18) + select_over18 * (select_over33 gt select_over18)
  echo "select_gate_over_tap_v = $&worst"
end
.endc
