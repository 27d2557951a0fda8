* Finds the vref detector's level on a DC sweep of vref, then runs two cases with por_n rising at
* 0.5 us and the comparator deciding at every clock.
* held: vref at 0.27 V, just below the detector's lowest level over the corners and the crossings
* (0.289 V), and the rail 400 mV below its trip (tap 0.517 V), so every decision reads above;
* reset_n must stay low to the end.
* lost: vref at 0.6 V and the rail at 3.3 V (tap 0.683 V) until reset_n has been released, then
* vref falls to 0 V in 100 ns from 3 us; reset_n must be high at 2.9 us and low 4 us later. The
* times to reset_n at half vrst are counted from vref leaving 0.6 V (below 0.59 V, the lowest
* vref that the trip rows tolerate) and from vref crossing the detector's level.
.control
set num_threads=1
let half = vdd_value / 2
let half_rst = vrst_value / 2

set level_text = "-1"
dc vrefsource 0 0.7 1m
* a failed meas keeps the value set before it
let level_found = -1
meas dc level_found find v(vref) when v(vref_ok)=half rise=1
set level_text = "$&level_found"
setplot const
destroy all
let level = $level_text
if level gt 0
  echo "level_v = $&level"
end

* held
reset
alter vtapsource dc = 0.517
alter @vrefsource[pwl] = [ 0 0.27 1 0.27 ]
set peak_text = "-1"
tran 1n 3.5u 0 2n
let reached = time[length(time) - 1]
if reached ge 3.5u * 0.9999
  meas tran held_peak max v(reset_n) from=0.5u to=3.5u
  set peak_text = "$&held_peak"
end
setplot const
destroy all
let peak = $peak_text
let held_misses = 1
if peak ge 0
  let held_misses = peak gt 0.1 * vrst_value
end
echo "held: highest reset_n after por_n $&peak V"
echo "held_misses = $&held_misses"

* lost
reset
alter vtapsource dc = 0.683
alter @vrefsource[pwl] = [ 0 0.6 3u 0.6 3.1u 0 1 0 ]
set before_text = "-1"
set after_text = "-1"
set leave_text = "-1"
set cross_text = "-1"
set low_text = "-1"
tran 1n 7u 0 2n
let reached = time[length(time) - 1]
if reached ge 7u * 0.9999
  meas tran before find v(reset_n) at=2.9u
  set before_text = "$&before"
  meas tran after find v(reset_n) at=7u
  set after_text = "$&after"
  let leave = -1
  let low_at = -1
  meas tran leave when v(vref)=0.59 fall=1 td=2.9u
  set leave_text = "$&leave"
  meas tran low_at when v(reset_n)=half_rst fall=1 td=2.9u
  set low_text = "$&low_at"
  if level gt 0
    let cross = -1
    meas tran cross when v(vref)=$&level fall=1 td=2.9u
    set cross_text = "$&cross"
  end
end
setplot const
destroy all
let before_level = $before_text
let after_level = $after_text
let leave_time = $leave_text
let cross_time = $cross_text
let low_time = $low_text
let lost_misses = 1
if before_level ge 0
  let lost_misses = (before_level lt 0.9 * vrst_value) + (after_level gt 0.1 * vrst_value)
end
echo "lost: reset_n $&before_level V at 2.9 us and $&after_level V at 7 us"
echo "lost_misses = $&lost_misses"
if lost_misses eq 0 and low_time gt 0 and leave_time gt 0
  let loss_ns = (low_time - leave_time) * 1e9
  echo "loss_ns = $&loss_ns"
  if cross_time gt 0
    let loss_level_ns = (low_time - cross_time) * 1e9
    echo "loss_level_ns = $&loss_level_ns"
  end
end
.endc
