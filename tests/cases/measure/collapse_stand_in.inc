* ideal stand-in and bench for the collapse measurement cases; each case sets the parameters
.subckt bod_monitor vmon range18 hyst vref clk por_n reset_n vdd vss vrst
btap vtap vss v = v(range18, vss) > 0.5 && {broken_range} < 0.5 ? v(vmon, vss) * 43 / 116 : v(vmon, vss) * 24 / 116
bcompare compare vss v = v(vtap, vss) < v(vref, vss) ? v(vdd, vss) : 0
vsample sample vss pulse(0 1 {sample_period + 4n} 0.1n 0.1n 0.5n {sample_period})
ssample compare below sample vss sample_switch
chold below vss 1p
breset reset_n vss v = v(below, vss) > v(vdd, vss) / 2 ? 0 : v(vrst, vss)
.model sample_switch sw vt=0.5 vh=0 ron=1 roff=1e12
.ends bod_monitor
.include ../../../benches/monitor_bench.inc
.include ../../../benches/collapse.inc
