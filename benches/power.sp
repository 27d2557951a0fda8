power from the core supply, rail and reset domain, 3.3 V range, rail at 3.3 V, slow mode
.param range18=0 period=1u
.include monitor.inc

vmon vmon 0 3.3
vdd vdd 0 {vdd}
vrst vrst 0 {vrst}
vpor por_n 0 pwl(0 0 100n 0 101n {vdd})

.control
set num_threads=1
save v(reset_n) i(vdd) i(vmon) i(vrst)
tran 1n 30u
let window_start = 20u
let window_end = 30u
meas tran released find v(reset_n) at=$&window_start
meas tran charge_vdd integ i(vdd) from=$&window_start to=$&window_end
meas tran charge_vmon integ i(vmon) from=$&window_start to=$&window_end
meas tran charge_vrst integ i(vrst) from=$&window_start to=$&window_end
let window = window_end - window_start
let vdd_uw = -vdd_value * charge_vdd / window * 1e6
let vmon_uw = -3.3 * charge_vmon / window * 1e6
let vrst_uw = -vrst_value * charge_vrst / window * 1e6
let total_uw = vdd_uw + vmon_uw + vrst_uw
echo "vdd_uw = $&vdd_uw"
echo "vmon_uw = $&vmon_uw"
echo "vrst_uw = $&vrst_uw"
if released gt half_vrst
  echo "total_uw = $&total_uw"
end
.endc
.csparam vdd_value={vdd}
.csparam vrst_value={vrst}
.end
