* falling trip search on the node named by decision_node, fast mode, then slow mode
* where slow_search is 1; the rail steps down to each level from 20 mV above it
.csparam nominal={nominal}
.csparam span={span}
.csparam slow_search={slow_search}
.csparam fast_period=100n
.csparam slow_period=1u

.control
setplot const

* phases: 0 fast bisection, 1 and 2 the slow bracket's ends, 3 slow bisection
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
while step lt 40 and phase lt 4 and stopped eq 0
  let tstop = (settle_cycles + 2) * period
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
      let phase = 1 + 3 * (slow_search lt 0.5)
      let period = slow_period
      let settle_cycles = 2
      let high = trip_fast + half_width
      let low = trip_fast - half_width
      let level = high
    end
  else
    if phase eq 1
      if is_below
        let widen_count = widen_count + 1
        let half_width = half_width * 3
        let phase = 1 + 3 * (widen_count ge 4)
        let high = trip_fast + half_width
        let low = trip_fast - half_width
        let level = high
      else
        let phase = 2
        let level = low
      end
    else
      if phase eq 2
        if is_below
          let phase = 3
          let count = 0
          let level = (low + high) / 2
        else
          let widen_count = widen_count + 1
          let half_width = half_width * 3
          let phase = 1 + 3 * (widen_count ge 4)
          let high = trip_fast + half_width
          let low = trip_fast - half_width
          let level = high
        end
      else
        if phase eq 3
          if is_below
            let low = level
          else
            let high = level
          end
          let count = count + 1
          let level = (low + high) / 2
          * five halvings of the 6 mV bracket leave 0.19 mV
          if count ge 5
            let trip_slow = (low + high) / 2
            let bracket_ok = 1
            let phase = 4
          end
        end
      end
    end
  end
  let step = step + 1
end

.endc
