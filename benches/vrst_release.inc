* Finds the detector's rising trip on a DC sweep of vrst, then runs the monitor's release path
* with vrst held 30 mV below and 30 mV above it, por_n rising at 0.5 us and the comparator
* deciding above at every clock. Below the trip reset_n must stay low to the end; above it
* reset_n must be released by the end, 2.8 us after por_n, which leaves twelve periods after the
* sixteen decisions. A trip that is missing or does not lie above the tap switch's turn-on
* (1 Mohm) counts as a miss too, because a detector that trips there releases reset on
* decisions between floating inputs.
.control
set num_threads=1
let half = vdd_value / 2
let switch_current = 0.005 / 1e6
let misses = 0

set trip_text = "-1"
set switch_text = "-1"
dc vrstsource 0 3 2m
let through = i(vswitched)
meas dc trip_found find v(vrst) when v(vrst_ok)=half rise=1
set trip_text = "$&trip_found"
meas dc switch_found find v(vrst) when through=switch_current rise=1
set switch_text = "$&switch_found"
setplot const
destroy all

let trip = $trip_text
let switch_level = $switch_text
if trip gt 0 and switch_level gt 0
  echo "trip_v = $&trip"
  echo "switch_v = $&switch_level"
  if trip le switch_level
    echo "the trip lies at or below the tap switch's turn-on"
    let misses = misses + 1
  end

  let offsets = vector(2) * 0.06 - 0.03
  let case_index = 0
  while case_index lt 2
    let level = trip + offsets[case_index]
    reset
    alter vrstsource dc = $&level
    set peak_text = "-1"
    set end_text = "-1"
    tran 1n $&stop_time 0 2n
    let reached = time[length(time) - 1]
    if reached ge stop_time * 0.9999
      meas tran peak max v(reset_n) from=0.5u to=$&stop_time
      set peak_text = "$&peak"
      meas tran final find v(reset_n) at=$&stop_time
      set end_text = "$&final"
    end
    setplot const
    destroy all

    let case_misses = 1
    if $peak_text ge 0
      let case_misses = 0
      if case_index eq 0
        let case_misses = $peak_text gt 0.1 * level
      else
        let case_misses = $end_text lt 0.9 * level
      end
    end
    echo "case vrst $&level V: highest reset_n after por_n $peak_text V, reset_n $end_text V at the end, misses $&case_misses"
    let misses = misses + case_misses
    let case_index = case_index + 1
  end
else
  echo "no trip found on the DC sweep"
  let misses = misses + 3
end
echo "misses = $&misses"
.endc
