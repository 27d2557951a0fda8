* rail steps from its normal level to several low levels, reset_n low within 400 ns of each
* released about 1.7 us after por_n (sixteen decisions); each step starts 37 ns after a clock edge
.param level=0 start=3.3 t_step=2.037u
vmon vmon 0 pwl(0 {start} {t_step} {start} {t_step + 10n} {level})
vdd vdd 0 {vdd}
vrst vrst 0 {vrst}
vpor por_n 0 pwl(0 0 100n 0 101n {vdd})

.control
set num_threads=1
save v(reset_n)
setplot const

* the last case of each range stops 50 mV below its trip
let starts = vector(11)
let levels = vector(11)
let ranges = vector(11) * 0
let starts[0] = 3.3
let levels[0] = 0
let starts[1] = 3.3
let levels[1] = 0.6
let starts[2] = 3.3
let levels[2] = 0.8
let starts[3] = 3.3
let levels[3] = 1.0
let starts[4] = 3.3
let levels[4] = 1.2
let starts[5] = 3.3
let levels[5] = 2.85
let starts[6] = 1.8
let levels[6] = 0
let ranges[6] = 1
let starts[7] = 1.8
let levels[7] = 1.0
let ranges[7] = 1
let starts[8] = 1.8
let levels[8] = 1.2
let ranges[8] = 1
let starts[9] = 1.8
let levels[9] = 1.4
let ranges[9] = 1
let starts[10] = 1.8
let levels[10] = 1.57
let ranges[10] = 1

let step_time = 2.037u
let released_time = step_time - 20n
let deadline = step_time + 400n
let stop_time = deadline + 10n
let misses = 0
let case_index = 0
while case_index lt 11
  let start_level = starts[case_index]
  let end_level = levels[case_index]
  let range_value = ranges[case_index]
  alterparam start = $&start_level
  alterparam level = $&end_level
  alterparam range18 = $&range_value
  reset
  * steps capped at a 50th of the clock period, as in the trip search
  tran 0.5n $&stop_time 0 2n
  * a transient that stopped is measured no further and counts as a miss
  let finished = time[length(time) - 1] ge stop_time * 0.9999
  set finished_text = "$&finished"
  set released_text = "none (the transient stopped)"
  set asserted_text = "none"
  if $finished_text gt 0.5
    meas tran released find v(reset_n) at=$&released_time
    meas tran asserted find v(reset_n) at=$&deadline
    set released_text = "$&released"
    set asserted_text = "$&asserted"
  end
  setplot const
  destroy all
  let miss = 1
  if $finished_text gt 0.5
    let miss = ($released_text lt half_vrst) or ($asserted_text gt half_vrst)
  end
  echo "case $&start_level V to $&end_level V, range18 $&range_value: released $released_text, at 400 ns $asserted_text, miss $&miss"
  let misses = misses + miss
  let case_index = case_index + 1
end
echo "misses = $&misses"
.endc
