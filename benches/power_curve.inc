* whole monitor against the rail in slow mode, a point for each rail level
* The clock runs 20 fast periods first, so reset is released after about 2 us rather than the 16.5 us
* of sixteen slow decisions, and then the slow clock runs with the window on its last three periods.
.include ../circuits/bod_monitor.spice
.include ../build/logic/bod_debounce.spice
.param rail=3.3
xmonitor vmon range18 hyst vref_in clk por_n reset_n vdd 0 vrst bod_monitor
vhyst hyst 0 0
cload reset_n 0 1p
vref vref 0 0.6
rref vref vref_in 1k
rrange_up vmon range18 {range18 ? 1k : 1g}
rrange_down range18 0 {range18 ? 1g : 1k}

vmon vmon 0 {rail}
vdd vdd 0 {vdd}
vrst vrst 0 {vrst}
vpor por_n 0 pwl(0 0 100n 0 101n {vdd})

* fast then slow clock, in series; the slow one starts after the last fast period
vclk_fast clk_fast 0 pulse(0 {vdd} 100n 0.5n 0.5n 49.5n 100n 20)
vclk_slow clk_source clk_fast pulse(0 {vdd} 2.5u 0.5n 0.5n 499.5n 1u)
rclk clk_source clk 100

.csparam vdd_value={vdd}
.csparam vrst_value={vrst}
.csparam half_vrst={vrst/2}
.csparam window_start=3.5u
.csparam window_end=6.5u
.csparam stop_time=6.5u

.control
set num_threads=1
setplot const
let point = 0
while point lt length(rails)
  let rail_value = rails[point]
  alterparam rail = $&rail_value
  reset
  save v(reset_n) i(vdd) i(vmon) i(vrst)
  tran 1n $&stop_time 0 5n
  let covered = time[length(time) - 1] ge window_end * (1 - 1e-6)
  set covered_text = "$&covered"
  if $covered_text gt 0.5
    meas tran released find v(reset_n) at=$&window_start
    meas tran charge_vdd integ i(vdd) from=$&window_start to=$&window_end
    meas tran charge_vmon integ i(vmon) from=$&window_start to=$&window_end
    meas tran charge_vrst integ i(vrst) from=$&window_start to=$&window_end
    let window = window_end - window_start
    let vdd_uw = -vdd_value * charge_vdd / window * 1e6
    let vmon_uw = -rail_value * charge_vmon / window * 1e6
    let vrst_uw = -vrst_value * charge_vrst / window * 1e6
    let total_uw = vdd_uw + vmon_uw + vrst_uw
    let released_flag = released gt half_vrst
    set rail_text = "$&rail_value"
    set vdd_text = "$&vdd_uw"
    set vmon_text = "$&vmon_uw"
    set vrst_text = "$&vrst_uw"
    set total_text = "$&total_uw"
    set released_text = "$&released_flag"
  end
  setplot const
  destroy all
  * a point whose transient stopped prints its rail and nothing else
  echo "rail_v = $&rail_value"
  if $covered_text gt 0.5
    echo "released = $released_text"
    echo "vdd_uw = $vdd_text"
    echo "vmon_uw = $vmon_text"
    echo "vrst_uw = $vrst_text"
    echo "total_uw = $total_text"
  end
  let point = point + 1
end
.endc
