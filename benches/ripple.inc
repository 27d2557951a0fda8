* core-supply ripple with the rail 20 mV above the trip found first on the same instance
.include monitor.inc

.param level={nominal} start={nominal + 0.15} t_step=50n
vmon vmon 0 pwl(0 {start} {t_step} {start} {t_step + 10n} {level})
vrst vrst 0 {vrst}
vpor por_n 0 pwl(0 0 100n 0 101n {vdd})

* square ripple about the corner's supply from ripple_start on; the search runs without it. A
* step down by the ripple's amplitude and a square of twice it, both starting at ripple_start, add
* up to the square about the corner's supply, with nothing before
.param ripple=0 ripple_period=1 ripple_start=0
vdd_dc vdd_step 0 {vdd}
vripple_step vdd_square vdd_step pulse(0 {-ripple} {ripple_start} 1n 1n 1 2)
vripple_square vdd vdd_square pulse(0 {2 * ripple} {ripple_start} 1n 1n {ripple_period/2 - 1n} {ripple_period})

.control
set num_threads=1
set decision_node = xmonitor.below
save v(xmonitor.below) v(reset_n)
.endc
.include trip_search.inc

* the clock runs at 100.1 ns, so the 20 ns ripple walks 0.1 ns a cycle against
* the clock edge and covers its whole period, both edges, over the 200 cycles
.control
let rail = trip_fast + 0.02
let clock_period = 100.1n
* the monitor releases about 1.7 us after por_n (sixteen decisions)
let window_start = 2.2u
let window_end = window_start + 200 * clock_period
alterparam level = $&rail
alterparam start = $&rail
alterparam ripple = 0.05
alterparam ripple_period = 20n
alterparam ripple_start = 2u
alterparam period = $&clock_period
reset
* steps capped at a 50th of the clock period, as in the trip search and every fast-mode window
tran 0.5n $&window_end 0 2n
.endc
.include count_assertions.inc
.control
if fast_inside and window_covered
  echo "rail_v = $&rail"
  echo "false_resets = $&assertions"
end
.endc
