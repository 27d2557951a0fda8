power from the core supply, rail and reset domain, 3.3 V range, rail at 3.3 V, slow mode
.param range18=0 rail=3.3
.include monitor.inc
* after the include, whose fast-mode period it replaces
.param period=1u

vmon vmon 0 {rail}
vdd vdd 0 {vdd}
vrst vrst 0 {vrst}
vpor por_n 0 pwl(0 0 100n 0 101n {vdd})

.control
set num_threads=1
save v(reset_n) v(clk) i(vdd) i(vmon) i(vrst)
tran 1n 23u 0 5n
.endc
.include power_measure.inc
.csparam vdd_value={vdd}
.csparam vrst_value={vrst}
.csparam rail_value={rail}
* released after sixteen slow decisions, about 16.5 us in; five periods are averaged
.csparam window_start=18u
.csparam window_end=23u
.end
