* falling trip search on the node named by decision_node, fast mode, then slow mode
* where slow_search is 1; the rail steps down to each level from 20 mV above it
.csparam nominal={nominal}
.csparam span={span}
.csparam slow_search={slow_search}
.csparam fast_period=100n
.csparam slow_period=1u

.control
setplot const

* phases: 0 fast bisection, 3 slow bisection, 1 and 2 a check of the slow bracket's top or bottom
let phase = 0
let count = 0
let low = nominal - span
let high = nominal + span
let period = fast_period
let settle_cycles = 4
let level = (low + high) / 2
let trip_fast = 0
let trip_slow = 0
let fast_inside = 0
let bracket_ok = 0
let widen_count = 0
let half_width = 0.003
let step = 0
let stopped = 0
let moved_low = 0
let moved_high = 0
while step lt 40 and phase lt 4 and stopped eq 0
  * the transient ends a tenth of a period after the second sample
  let tstop = (settle_cycles + 1.6) * period
  let sample_one = (settle_cycles + 0.5) * period
  let sample_two = (settle_cycles + 1.5) * period
  let start = level + 0.02
  alterparam level = $&level
  alterparam start = $&start
  alterparam period = $&period
  reset
  let print_step = period / 50
  * steps capped at a 50th of the period; against a 200th this moved no trip by more than one
  * search step and halved the run time
  let max_step = period / 50
  set reached_text = "0"
  tran $&print_step $&tstop 0 $&max_step
  let reached = time[length(time) - 1]
  set reached_text = "$&reached"
  meas tran decision_one find v($decision_node) at=$&sample_one
  meas tran decision_two find v($decision_node) at=$&sample_two
  set decision_one_text = "$&decision_one"
  set decision_two_text = "$&decision_two"
  setplot const
  destroy all

  * a transient that stopped early ends the search, and nothing is printed
  if $reached_text lt tstop * 0.9999
    let stopped = 1
    let phase = 5
    let fast_inside = 0
    let bracket_ok = 0
    set decision_one_text = "0"
    set decision_two_text = "0"
  end

  * below only when both of the last two decisions are below
  let is_below = ($decision_one_text gt half_vdd) and ($decision_two_text gt half_vdd)
  if phase eq 0
    if is_below
      let low = level
    else
      let high = level
    end
    let count = count + 1
    let level = (low + high) / 2
    * eight halvings of the 0.24 V span leave 0.94 mV
    if count ge 8
      let trip_fast = (low + high) / 2
      let fast_inside = (trip_fast gt nominal - span + 0.001) and (trip_fast lt nominal + span - 0.001)
      let phase = 3 + (slow_search lt 0.5)
      let period = slow_period
      let settle_cycles = 2
      let high = trip_fast + half_width
      let low = trip_fast - half_width
      let level = (low + high) / 2
      let count = 0
    end
  else
    if phase eq 3
      if is_below
        let low = level
        let moved_low = 1
      else
        let high = level
        let moved_high = 1
      end
      let count = count + 1
      let level = (low + high) / 2
      * five halvings of the 6 mV bracket leave 0.19 mV; once both ends have moved the trip lies
      * inside, and otherwise the end that never moved is tried once
      if count ge 5
        let phase = 4
        if moved_low and moved_high
          let trip_slow = (low + high) / 2
          let bracket_ok = 1
        else
          if moved_low
            let phase = 1
            let level = trip_fast + half_width
          else
            let phase = 2
            let level = trip_fast - half_width
          end
        end
      end
    else
      * phase 1 tries the bracket's top, phase 2 its bottom; a wrong answer widens it threefold,
      * at most four times, and the bisection starts again
      if phase lt 3
        let end_holds = ((phase eq 1) and (is_below eq 0)) or ((phase eq 2) and is_below)
        if end_holds
          let trip_slow = (low + high) / 2
          let bracket_ok = 1
          let phase = 4
        else
          let widen_count = widen_count + 1
          let half_width = half_width * 3
          let phase = 3 + (widen_count ge 4)
          let high = trip_fast + half_width
          let low = trip_fast - half_width
          let level = (low + high) / 2
          let count = 0
          let moved_low = 0
          let moved_high = 0
        end
      end
    end
  end
  let step = step + 1
end

.endc
