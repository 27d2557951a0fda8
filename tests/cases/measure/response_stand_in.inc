* ideal stand-in and bench for the response measurement cases; each case sets the parameters
.subckt bod_monitor vmon range18 hyst vref clk por_n reset_n vdd vss vrst
btap vtap vss v = v(vmon, vss) * 24 / 116 + {tap_offset}
brefc vrefc vss v = v(vref, vss)
bcompare compare vss v = v(vtap, vss) < v(vrefc, vss) ? v(vdd, vss) : 0
vsample sample vss pulse(0 1 {period + 4n} 0.1n 0.1n 0.5n {period})
ssample compare below sample vss sample_switch
chold below vss 1p
breset reset_n vss v = {stuck_reset} > 0.5 ? v(vrst, vss) : (v(below, vss) > v(vdd, vss) / 2 ? 0 : v(vrst, vss))
.model sample_switch sw vt=0.5 vh=0 ron=1 roff=1e12
.ends bod_monitor
.include ../../../benches/monitor_bench.inc
.include ../../../benches/response.inc
