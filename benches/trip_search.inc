* falling trip search on the node named by decision_node, fast mode, then slow mode
* where slow_search is 1; the rail steps down to each level from 20 mV above it. The deck defines
* the rail's source as vmon pwl(0 {start} {t_step} {start} {t_step + 10n} {level}) and the clock's
* period by the parameter period, fast mode's 100 ns
.csparam nominal={nominal}
.csparam span={span}
.csparam slow_search={slow_search}
.csparam fast_period=100n
.csparam slow_period=1u
.csparam step_at={t_step}
.csparam step_end={t_step + 10n}

.control
setplot const

* each search first bisects a narrow bracket on the grid of its full one, so a trip inside gets the
* same figure from fewer transients; an edge of the narrow bracket that never moved is tried once,
* and a trip beyond it gets the full search
* phases: 0 fast bisection, 5 a check of the narrow fast bracket's edge, 3 slow bisection, 1 and 2
* a check of the slow bracket's top or bottom
let phase = 0
let count = 0
let fast_narrow = 1
let fast_halvings = 6
let low = nominal - span / 4
let high = nominal + span / 4
let period = fast_period
let settle_cycles = 4
let level = nominal
let first_below = 0
let trip_fast = 0
let trip_slow = 0
let fast_inside = 0
let bracket_ok = 0
let widen_count = 0
let slow_narrow = 1
let slow_halvings = 4
let half_width = 0.0015
let step = 0
let stopped = 0
let moved_low = 0
let moved_high = 0
let deck_period = fast_period
while step lt 40 and (phase lt 4 or phase eq 5) and stopped eq 0
  * the transient ends just after the second sample, before the falling clock edge has
  * moved anything
  let tstop = (settle_cycles + 1.5) * period + 0.2n
  let sample_one = (settle_cycles + 0.5) * period
  let sample_two = (settle_cycles + 1.5) * period
  let start = level + 0.02
  * the clock period is a parameter of the deck, read anew by a reset at the first transient of
  * each mode; every other transient only alters the rail's source, so that its operating point
  * starts from the last solution and the deck is not read again (an eighth less run time)
  if period ne deck_period
    alterparam period = $&period
    reset
    let deck_period = period
  end
  alter @vmon[pwl] = [ 0 $&start $&step_at $&start $&step_end $&level ]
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
    let phase = 4
    let fast_inside = 0
    let bracket_ok = 0
    set decision_one_text = "0"
    set decision_two_text = "0"
  end

  * below only when both of the last two decisions are below
  let is_below = ($decision_one_text gt half_vdd) and ($decision_two_text gt half_vdd)
  let fast_done = 0
  if phase eq 0
    if count eq 0
      let first_below = is_below
    end
    if is_below
      let low = level
      let moved_low = 1
    else
      let high = level
      let moved_high = 1
    end
    let count = count + 1
    let level = (low + high) / 2
    * six halvings of the narrow bracket and eight of the full 0.24 V span both leave 0.94 mV
    * in the 3.3 V range (0.63 mV in the 1.8 V range)
    if count ge fast_halvings
      if (moved_low and moved_high) or (fast_narrow eq 0)
        let fast_done = 1
      else
        let phase = 5
        if moved_low
          let level = nominal + span / 4
        else
          let level = nominal - span / 4
        end
      end
    end
  else
    if phase eq 5
      let end_holds = ((level gt nominal) and (is_below eq 0)) or ((level lt nominal) and is_below)
      if end_holds
        let fast_done = 1
      else
        * the full search from its second level on, since its first is the nominal trip
        let fast_narrow = 0
        let fast_halvings = 8
        let phase = 0
        let count = 1
        let low = nominal - span
        let high = nominal + span
        if first_below
          let low = nominal
        else
          let high = nominal
        end
        let level = (low + high) / 2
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
        * four halvings of the narrow 3 mV bracket and five of the full 6 mV bracket both leave
        * 0.19 mV; once both ends have moved the trip lies inside, and otherwise the end that never
        * moved is tried once
        if count ge slow_halvings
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
        * phase 1 tries the bracket's top, phase 2 its bottom; a wrong answer in the narrow bracket
        * starts the full one, and in the full one widens it threefold, at most four times
        if phase lt 3
          let end_holds = ((phase eq 1) and (is_below eq 0)) or ((phase eq 2) and is_below)
          if end_holds
            let trip_slow = (low + high) / 2
            let bracket_ok = 1
            let phase = 4
          else
            if slow_narrow
              let slow_narrow = 0
              let slow_halvings = 5
              let half_width = 0.003
            else
              let widen_count = widen_count + 1
              let half_width = half_width * 3
            end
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
  end
  if fast_done
    let trip_fast = (low + high) / 2
    let fast_inside = (trip_fast gt nominal - span + 0.001) and (trip_fast lt nominal + span - 0.001)
    let phase = 3 + ((slow_search lt 0.5) or (fast_inside eq 0))
    let period = slow_period
    let settle_cycles = 2
    let high = trip_fast + half_width
    let low = trip_fast - half_width
    let level = trip_fast
    let count = 0
    let moved_low = 0
    let moved_high = 0
  end
  let step = step + 1
end

.endc
