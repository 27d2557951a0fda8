* ideal stand-in for the hysteresis cases: the monitor reads below exactly under fall_level
* (fall_level + hyst_shift while hyst is high) and, while hyst is high and reset is asserted,
* under release_level; it decides 4 ns after each rising clock edge, releases reset_n after 15.2
* periods of decisions above and asserts it after 1.2 periods of decisions below, both counted
* from por_n; stuck_low 1 never releases, and release_kick raises the falling trip with hyst high
* by that much at each release, decaying with a time constant of 300 ns
.param vdd=1.2 vrst=3.3
.subckt bod_monitor vmon range18 hyst vref clk por_n reset_n vdd vss vrst
bhigh hyst_high vss v = v(hyst, vss) > v(vrst, vss) / 2 ? 1 : 0
brelease release vss v = v(hyst_high, vss) > 0.5 && v(reset_n, vss) < v(vrst, vss) / 2 ? 1 : 0
bthreshold threshold vss v = v(release, vss) > 0.5 ? {release_level} : (v(hyst_high, vss) > 0.5 ? {fall_level + hyst_shift} + {release_kick} * v(fresh, vss) : {fall_level})
bcompare compare vss v = v(vmon, vss) < v(threshold, vss) * v(vref, vss) / 0.6 ? v(vdd, vss) : 0
vsample sample vss pulse(0 1 {period + 4n} 0.1n 0.1n 0.5n {period})
ssample compare below sample vss sample_switch
chold below vss 1p
.model sample_switch sw vt=0.5 vh=0 ron=1 roff=1e12

* time above and time below, in periods, each cleared while the other counts
bready ready vss v = v(por_n, vss) > v(vdd, vss) / 2 ? 1 : 0
babove vss above i = v(ready, vss) > 0.5 && v(below, vss) < v(vdd, vss) / 2 ? 1e-12 / {period} : -v(above, vss) * 1e-3
cabove above vss 1p
bbelow vss belowtime i = v(ready, vss) > 0.5 && v(below, vss) > v(vdd, vss) / 2 ? 1e-12 / {period} : -v(belowtime, vss) * 1e-3
cbelow belowtime vss 1p

* state 1 while reset is asserted, held through its own lag
bnext next vss v = v(ready, vss) < 0.5 || {stuck_low} > 0.5 ? 1 : (v(above, vss) > 15.2 ? 0 : (v(belowtime, vss) > 1.2 ? 1 : v(state, vss)))
rstate next state 1k
cstate state vss 1p
breset reset_n vss v = v(state, vss) > 0.5 ? 0 : v(vrst, vss)
rfresh state fresh 300k
cfresh fresh vss 1p
.ends bod_monitor
.include ../../../benches/monitor_bench.inc
.include ../../../benches/hysteresis.inc
