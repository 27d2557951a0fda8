* falling trip with hyst low and high and rising trip with hyst high, found on reset_n
vmon vmon 0 pwl(0 {nominal_fall + start_offset} 1u {nominal_fall + start_offset} 2u {nominal_fall} 3u {nominal_fall} 4u {nominal_fall} 5u {nominal_fall})
vdd vdd 0 {vdd}
vrst vrst 0 {vrst}
vpor por_n 0 pwl(0 0 30n 0 31n {vdd})

.csparam nominal_fall={nominal_fall}
.csparam nominal_release={nominal_release}
.csparam search_step={search_step}
.csparam narrow_halvings={narrow_halvings}
.csparam full_halvings={full_halvings}
.csparam start_offset={start_offset}
.csparam wait_cycles={wait_cycles}
.csparam vdd_value={vdd}
.csparam vrst_value={vrst}
.csparam clock_period={period}

.control
set num_threads=1
save v(reset_n)
setplot const

* timing of a falling run: por_n rises before the first falling clock edge and reset_n is
* released at the sixteenth. The rail then falls from start_offset above the level to 20 mV above
* it, holds there for wait_cycles and four more, and steps to the level 50 ns before a rising
* edge. reset_n must stay high until the first fall and is read after the third falling edge from the
* last. The tap takes about 2 us to settle from the first fall and from the release tap's charge,
* so the step comes 2 us after the release (design notes, "Release select").
let fall_por = 30n
let fall_released = 17 * clock_period
let fall_drop = 17.5 * clock_period
let fall_step = fall_drop + (wait_cycles + 4) * clock_period
let fall_stop = fall_step + 3.2 * clock_period

* timing of a rising run: the rail steps up by 20 mV 50 ns before the first rising edge, por_n
* rises at the fourth, so that the sixteen decisions counted are those of edges 4 to 19, and
* reset_n is read after two more falling edges, which would assert it again on a false decision
let rise_step = 0.5 * clock_period
let rise_por = 4 * clock_period
let rise_stop = 21.7 * clock_period
let rise_released = 19.7 * clock_period

let half_rst = vrst_value / 2
let narrow_half = search_step * 2 ^ narrow_halvings / 2
let full_half = search_step * 2 ^ full_halvings / 2

* searches: 0 falling trip with hyst low, 1 falling trip with hyst high, 2 rising trip with
* hyst high. Stages: 1 the falling trip's last step with hyst low, both ends tried, and once the
* next step beyond an end that failed, 2 a narrow bracket about the drawn level, 3 the half of the
* full bracket beyond the narrow end that failed.
let figures = vector(3) * 0
let found = vector(3) * 0
let search = 0
let stage = 2
let setup = 1
let failed_end = 0
let stopped = 0
let invalid = 0
let transients = 0
let level = 0
let low = 0
let high = 0
let centre = 0
let halvings_left = 0
let moved_low = 0
let moved_high = 0
let kind = 0
let extended = 0
while search lt 3 and stopped eq 0 and invalid eq 0 and transients lt 60
  if setup
    let centre = nominal_fall
    if search eq 2
      let centre = nominal_release
    end
    if stage eq 1
      let low = figures[0] - search_step / 2
      let high = figures[0] + search_step / 2
      let halvings_left = 0
      let moved_low = 0
      let moved_high = 0
    end
    if stage eq 2
      let low = centre - narrow_half
      let high = centre + narrow_half
      let halvings_left = narrow_halvings
      let moved_low = 0
      let moved_high = 0
    end
    if stage eq 3
      let halvings_left = full_halvings - 1
      if failed_end eq 1
        let low = centre - full_half
        let high = centre
        let moved_low = 0
        let moved_high = 1
      else
        let low = centre
        let high = centre + full_half
        let moved_low = 1
        let moved_high = 0
      end
    end
    let setup = 0
  end

  * kinds: 0 a halving, 1 the bracket's bottom, expected below, 2 its top, expected above
  if halvings_left gt 0
    let kind = 0
    let level = (low + high) / 2
  else
    if moved_low eq 0
      let kind = 1
      let level = low
    else
      let kind = 2
      let level = high
    end
  end

  * run; the XSPICE gates keep their state from one transient to the next, so each starts
  * from a reset circuit, which also drops every earlier alter
  reset
  let hyst_value = vrst_value * (search gt 0)
  alter vhyst dc = $&hyst_value
  if search lt 2
    * levels below the drawn trip start from the same rail, which lies above the release
    let start = level + start_offset
    if level lt nominal_fall
      let start = nominal_fall + start_offset
    end
    let waiting = level + 0.02
    let settle_end = fall_step + 10n
    let drop_end = fall_drop + 10n
    let tail = fall_stop + 1u
    alter @vmon[pwl] = [ 0 $&start $&fall_drop $&start $&drop_end $&waiting $&fall_step $&waiting $&settle_end $&level $&tail $&level ]
    let por_end = fall_por + 1n
    alter @vpor[pwl] = [ 0 0 $&fall_por 0 $&por_end $&vdd_value ]
    let stop_time = fall_stop
  else
    let start = level - 0.02
    let step_end = rise_step + 10n
    let tail = rise_stop + 1u
    alter @vmon[pwl] = [ 0 $&start $&rise_step $&start $&step_end $&level 2u $&level 3u $&level $&tail $&level ]
    let por_end = rise_por + 10n
    alter @vpor[pwl] = [ 0 0 $&rise_por 0 $&por_end $&vdd_value ]
    let stop_time = rise_stop
  end
  let max_step = clock_period / 50
  set reached_text = "0"
  set before_text = "-1"
  set lowest_text = "-1"
  set end_text = "-1"
  tran $&max_step $&stop_time 0 $&max_step
  let transients = transients + 1
  let reached = time[length(time) - 1]
  set reached_text = "$&reached"
  if reached ge stop_time * 0.9999
    if search lt 2
      meas tran level_lowest min v(reset_n) from=$&fall_released to=$&fall_drop
      set lowest_text = "$&level_lowest"
      meas tran level_before find v(reset_n) at=$&fall_released
    else
      meas tran level_before find v(reset_n) at=$&rise_released
    end
    meas tran level_end find v(reset_n) at=$&stop_time
    set before_text = "$&level_before"
    set end_text = "$&level_end"
  end
  setplot const
  destroy all

  * a transient that stopped early ends every search, and nothing more is printed
  if $reached_text lt stop_time * 0.9999
    let stopped = 1
  end
  let before_high = $before_text gt half_rst
  let end_high = $end_text gt half_rst
  let is_below = 0
  if stopped eq 0
    if search lt 2
      * a falling run counts only if reset_n was released and stayed high at the start level;
      * an assertion 20 mV above the level counts as below
      if before_high and ($lowest_text gt half_rst)
        let is_below = end_high eq 0
      else
        let invalid = 1
        if before_high
          echo "reset_n released and asserted again at the start level, $&start V"
        else
          echo "reset_n not released at the start level, $&start V"
        end
      end
    else
      * released and asserted again within two decisions is a false assertion
      if before_high and (end_high eq 0)
        let invalid = 1
        echo "reset_n released and asserted again at $&level V"
        echo "reasserted_v = $&level"
      else
        let is_below = end_high eq 0
      end
    end
  end

  echo "run $&transients: search $&search, stage $&stage, level $&level V, reset_n $end_text V at the end, below $&is_below"

  * bracket update
  let done = 0
  let escalate = 0
  if stopped eq 0 and invalid eq 0
    if kind eq 0
      if is_below
        let low = level
        let moved_low = 1
      else
        let high = level
        let moved_high = 1
      end
      let halvings_left = halvings_left - 1
    end
    if kind eq 1
      if is_below
        let moved_low = 1
      else
        let escalate = 1
        let failed_end = 1
      end
    end
    if kind eq 2
      if is_below
        let escalate = 1
        let failed_end = 2
      else
        let moved_high = 1
      end
    end
    if escalate eq 0 and halvings_left le 0 and moved_low and moved_high
      let done = 1
    end
  end
  if escalate and stage eq 1 and extended eq 0
    let escalate = 0
    let extended = 1
    if failed_end eq 1
      let high = low
      let low = low - search_step
      let moved_high = 1
    else
      let low = high
      let high = high + search_step
      let moved_low = 1
    end
  end
  if escalate
    let setup = 1
    if stage eq 3
      * beyond the full bracket: this search has no figure
      let escalate = 0
      let done = 2
    else
      let stage = stage + 1
    end
  end
  if done
    if done eq 1
      let figures[search] = (low + high) / 2
      let found[search] = 1
    end
    let search = search + 1
    let setup = 1
    let stage = 2
    if search eq 1 and found[0]
      let stage = 1
    end
  end
end

* print
let step_mv = search_step * 1000
echo "search_transients = $&transients"
if stopped
  echo "stopped_transient = $&transients"
end
if stopped eq 0 and invalid eq 0
  echo "search_step_mv = $&step_mv"
  let fall_low = figures[0]
  let fall_high = figures[1]
  let release_level = figures[2]
  if found[0]
    echo "fall_low_v = $&fall_low"
  end
  if found[1]
    echo "fall_high_v = $&fall_high"
  end
  if found[2]
    echo "release_v = $&release_level"
  end
  if found[0] and found[1]
    let shift_mv = (fall_high - fall_low) * 1000
    echo "fall_shift_mv = $&shift_mv"
  end
  if found[1] and found[2]
    let hysteresis = (release_level - fall_high) * 1000
    echo "hysteresis_mv = $&hysteresis"
  end
end
.endc
