* reset_n must stay below a tenth of vrst from the moment vrst can drive it until por_n has
* risen and sixteen decisions above the trip can have been seen, and be released twenty
* periods after that
xmonitor vmon range18 hyst vref_in clk por_n reset_n vdd 0 vrst bod_monitor
vhyst hyst 0 0
cload reset_n 0 1p

vref vref 0 0.6
rref vref vref_in 1k
rrange range18 0 1k

vrst vrst 0 pwl(0 0 1u {vrst})
vdd vdd 0 pwl(0 0 1u {vdd})
vmon vmon 0 pwl(0 0 1u 3.3)
vpor por_source 0 pwl(0 0 1u 0 1.01u {vdd})
rpor por_source por_n 100

* the clock buffer sits on vdd, so the clock comes up with vdd
vclk clk_source 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
rclk clk_source clk_in 100
xclock clk clk_in vdd 0 sg13g2_buf_4

.csparam vdd_value={vdd}
.csparam vrst_value={vrst}

.control
set num_threads=1
save v(reset_n) v(vrst)
setplot const

let misses = 0
let case_index = 0
while case_index lt case_count
  let vrst_start = vrst_starts[case_index]
  let vrst_end = vrst_start + vrst_ramps[case_index]
  let vdd_start = vdd_starts[case_index]
  let vdd_end = vdd_start + vdd_ramps[case_index]
  let vmon_start = vmon_starts[case_index]
  let vmon_end = vmon_start + vmon_ramps[case_index]
  let period = periods[case_index]

  * por_n follows vdd and the clock runs from the start; decisions above can begin once the
  * rail passes its trip on the way up and vrst can drive the tap switches
  let por_time = vdd_end + por_delays[case_index]
  let rail_ready = vmon_start + vmon_ramps[case_index] * 2.9 / 3.3
  let drive_time = vrst_start + vrst_ramps[case_index] * drive_level / vrst_value
  let ready_time = por_time
  if rail_ready gt ready_time
    let ready_time = rail_ready
  end
  if drive_time gt ready_time
    let ready_time = drive_time
  end
  let window_end = ready_time + 15 * period
  * released twenty periods after that point, or twenty periods after vrst is up if later,
  * since the vrst detector holds the debounce block in reset until vrst is well above drive_level
  let release_time = ready_time + 20 * period
  if vrst_end + 20 * period gt release_time
    let release_time = vrst_end + 20 * period
  end
  let release_time = release_time + 0.2u
  let stop_time = release_time + 0.1u
  let half_period = period / 2 - 0.5n
  let por_edge = por_time + 10n

  * each case starts from a freshly read circuit, since XSPICE gates keep their state from one
  * transient to the next
  reset
  alter @vrst[pwl] = [ 0 0 $&vrst_start 0 $&vrst_end $&vrst_value ]
  alter @vdd[pwl] = [ 0 0 $&vdd_start 0 $&vdd_end $&vdd_value ]
  alter @vmon[pwl] = [ 0 0 $&vmon_start 0 $&vmon_end 3.3 ]
  alter @vpor[pwl] = [ 0 0 $&por_time 0 $&por_edge $&vdd_value ]
  alter @vclk[pulse] = [ 0 $&vdd_value 0 0.5n 0.5n $&half_period $&period ]

  set worst_text = "-1"
  set released_text = "0"
  * a 50th of the period, at most 2.5 ns; at 5 ns the slow-mode vdd ramp stopped in a decision
  let max_step = period / 50
  if max_step gt 2.5n
    let max_step = 2.5n
  end
  tran 1n $&stop_time 0 $&max_step
  let reached = time[length(time) - 1]
  let finished = reached ge stop_time * 0.9999
  set finished_text = "$&finished"

  * a transient that stopped is measured no further and counts as one miss
  if $finished_text gt 0.5
    let margin = v(reset_n) - 0.1 * v(vrst)
    if window_end gt drive_time
      meas tran worst max margin from=$&drive_time to=$&window_end
      set worst_text = "$&worst"
    end
    meas tran released find v(reset_n) at=$&release_time
    set released_text = "$&released"
  end
  setplot const
  destroy all

  let case_misses = 1
  if $finished_text gt 0.5
    let miss_window = $worst_text gt 0
    let miss_release = $released_text lt 0.9 * vrst_value
    let case_misses = miss_window + miss_release
  end
  echo "case $&case_index: window $&drive_time to $&window_end s, highest reset_n above a tenth of vrst $worst_text V, reset_n $released_text V at $&release_time s, misses $&case_misses"
  let misses = misses + case_misses
  let case_index = case_index + 1
end
echo "misses = $&misses"
.endc
