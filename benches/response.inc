* rail step through the trip found in the same run, four crossing phases after the clock edge
.param level={nominal} start={nominal + 0.15} t_step=50n
vmon vmon 0 pwl(0 {start} {t_step} {start} {t_step + 10n} {level})
vdd vdd 0 {vdd}
vrst vrst 0 {vrst}
vpor por_n 0 pwl(0 0 100n 0 101n {vdd})

.control
set num_threads=1
set decision_node = xmonitor.below
save v(xmonitor.below) v(reset_n) v(xmonitor.vtap) v(xmonitor.vrefc)
.endc
.include trip_search.inc

* tap delay: from the start of the rail edge to the tap passing its level at the trip
.control
let rail_high = trip_fast + 0.05
let rail_low = trip_fast - 0.05
* the monitor releases sixteen decisions after por_n, about 1.7 us in; each case steps the rail
* after 22 periods. The probe's rail sits at its high level from the operating point on, and it
* steps after six clock periods
let edge_time = 22 * fast_period + 0.25n
let probe_step = 0.6u
let probe_stop = probe_step + 1u
alterparam start = $&rail_high
alterparam level = $&rail_low
alterparam t_step = $&probe_step
reset
tran 0.5n $&probe_stop 0 2n
* a probe that stopped leaves the tap delay unknown, and then the bench prints nothing
let probe_finished = time[length(time) - 1] ge probe_stop * 0.9999
set probe_finished_text = "$&probe_finished"
set tap_delay_text = "0"
set probe_step_text = "$&probe_step"
if $probe_finished_text gt 0.5
  let difference = v(xmonitor.vtap) - v(xmonitor.vrefc)
  let before_time = probe_step - 10n
  meas tran difference_above find difference at=$&before_time
  meas tran difference_below find difference at=$&probe_stop
  let difference_trip = (difference_above + difference_below) / 2
  meas tran tap_cross when difference=$&difference_trip fall=1 from=$&probe_step
  set tap_delay_text = "$&tap_cross"
end
setplot const
destroy all
if $probe_finished_text lt 0.5
  let fast_inside = 0
end
let tap_delay = $tap_delay_text - $probe_step_text
let tap_delay_ns = tap_delay * 1e9
if fast_inside
  echo "tap_delay_ns = $&tap_delay_ns"
end
.endc

* each phase places the tap crossing that long after the rising clock edge
.control
let phases = vector(4)
let phases[0] = 1n
let phases[1] = 3n
let phases[2] = 5n
let phases[3] = 8n
let late_cases = 0
let reset_values = vector(4) * 0
let valid_cases = 0
let finished_cases = 0
let case_index = 0
while case_index lt 4
  let step_time = edge_time + phases[case_index] - tap_delay
  let stop_time = step_time + 600n
  let released_time = step_time - 20n
  let decided_time = edge_time + fast_period / 2
  alterparam t_step = $&step_time
  reset
  * steps capped at a 50th of the clock period, as in the trip search
  tran 0.5n $&stop_time 0 2n
  let finished = time[length(time) - 1] ge stop_time * 0.9999
  set finished_text = "$&finished"
  set released_text = "0"
  set decided_text = "1000"
  set reset_text = "0"
  if $finished_text gt 0.5
    meas tran released find v(reset_n) at=$&released_time
    meas tran decided find v(xmonitor.below) at=$&decided_time
    meas tran reset_time when v(reset_n)=$&half_vrst fall=1 from=$&step_time
    set released_text = "$&released"
    set decided_text = "$&decided"
    set reset_text = "$&reset_time"
  end
  setplot const
  destroy all
  let finished_cases = finished_cases + $finished_text
  * a reset_n that never fell leaves reset_time at 0, and the case has no value
  if $released_text gt half_vrst and $reset_text gt step_time
    let reset_values[case_index] = ($reset_text - step_time) * 1e9
    let valid_cases = valid_cases + 1
  end
  if $decided_text lt half_vdd and $released_text gt half_vrst
    let late_cases = late_cases + 1
  end
  let case_index = case_index + 1
end
* the reset times are printed only when every phase finished and reset, so that a phase
* without a reset can never leave the worst to the others
if fast_inside and valid_cases eq 4
  let case_index = 0
  while case_index lt 4
    let phase_ns = phases[case_index] * 1e9
    let reset_ns = reset_values[case_index]
    echo "phase_ns = $&phase_ns"
    echo "reset_ns = $&reset_ns"
    let case_index = case_index + 1
  end
end
if fast_inside and finished_cases eq 4
  echo "late_cases = $&late_cases"
end
.endc
