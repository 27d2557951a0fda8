* average power of each supply over the window, printed only when the transient covers the
* window, and the total only once reset_n is released; the clock period is the time between the
* first two rising clk edges in the window, and a failed meas keeps the -1 set before it
.control
let first_clock_edge = -1
let second_clock_edge = -1
meas tran first_clock_edge when v(clk)=$&half_vdd rise=1 from=$&window_start to=$&window_end
meas tran second_clock_edge when v(clk)=$&half_vdd rise=2 from=$&window_start to=$&window_end
let clock_period_ns = (second_clock_edge - first_clock_edge) * 1e9
meas tran released find v(reset_n) at=$&window_start
meas tran charge_vdd integ i(vdd) from=$&window_start to=$&window_end
meas tran charge_vmon integ i(vmon) from=$&window_start to=$&window_end
meas tran charge_vrst integ i(vrst) from=$&window_start to=$&window_end
let window = window_end - window_start
let vdd_uw = -vdd_value * charge_vdd / window * 1e6
let vmon_uw = -rail_value * charge_vmon / window * 1e6
let vrst_uw = -vrst_value * charge_vrst / window * 1e6
let total_uw = vdd_uw + vmon_uw + vrst_uw
let covered = time[length(time) - 1] ge window_end * (1 - 1e-6)
if covered and first_clock_edge gt 0 and second_clock_edge gt 0
  echo "clock_period_ns = $&clock_period_ns"
end
if covered
  echo "vdd_uw = $&vdd_uw"
  echo "vmon_uw = $&vmon_uw"
  echo "vrst_uw = $&vrst_uw"
end
if covered and released gt half_vrst
  echo "total_uw = $&total_uw"
end
.endc
