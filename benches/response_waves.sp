reset response to one rail step through the trip, waveforms for the datasheet, 3.3 V range, fast mode
.param nominal=2.90 range18=0 span=0.12 slow_search=0
.include monitor.inc
.param level={nominal} start={nominal + 0.15} t_step=50n
vmon vmon 0 pwl(0 {start} {t_step} {start} {t_step + 10n} {level})
vdd vdd 0 {vdd}
vrst vrst 0 {vrst}
vpor por_n 0 pwl(0 0 100n 0 101n {vdd})

.control
set num_threads=1
set decision_node = xmonitor.below
save v(xmonitor.below)
.endc
.include trip_search.inc

* from 50 mV above the trip to 50 mV below it, the edge starting 20 ns after the 22nd rising clock
* edge, with reset released after sixteen decisions at about 1.7 us
.control
let rail_high = trip_fast + 0.05
let rail_low = trip_fast - 0.05
let step_time = 22 * fast_period + 20n
let stop_time = step_time + 600n
alterparam start = $&rail_high
alterparam level = $&rail_low
alterparam t_step = $&step_time
let window_start = step_time - 200n
set finished_text = "0"
set released_text = "0"
set reset_text = "0"
* a trip search that stopped or left its bracket leaves no step to run
if fast_inside
  reset
  save v(vmon) v(xmonitor.vtap) v(xmonitor.vrefc) v(xmonitor.below) v(xmonitor.brownout) v(reset_n)
  * kept from 200 ns before the step, and written on a 1 ns grid
  tran 1n $&stop_time $&window_start 2n
  let finished = time[length(time) - 1] ge stop_time * 0.9999
  set finished_text = "$&finished"
  if $finished_text gt 0.5
    meas tran released find v(reset_n) at=$&step_time
    meas tran reset_time when v(reset_n)=$&half_vrst fall=1 from=$&step_time
    let reset_ns = (reset_time - step_time) * 1e9
    set released_text = "$&released"
    set reset_text = "$&reset_ns"
    linearize
    set wr_singlescale
    set wr_vecnames
    wrdata response_waves.txt v(vmon) v(xmonitor.vtap) v(xmonitor.vrefc) v(xmonitor.below) v(xmonitor.brownout) v(reset_n)
  end
end
setplot const
let step_ns = step_time * 1e9
echo "trip_fast_v = $&trip_fast"
echo "rail_high_v = $&rail_high"
echo "rail_low_v = $&rail_low"
echo "step_ns = $&step_ns"
if $finished_text gt 0.5 and $released_text gt half_vrst
  echo "reset_ns = $reset_text"
end
.endc
.end
