response measurement on an ideal monitor whose tap stays 200 mV above the reference, so the trip search fails and nothing is printed
.param nominal=2.90 range18=0 span=0.12 slow_search=0 vdd=1.2 vrst=3.3 tap_offset=0.2
.subckt bod_monitor vmon range18 vref clk por_n reset_n vdd vss vrst
btap vtap vss v = v(vmon, vss) * 24 / 116 + {tap_offset}
brefc vrefc vss v = v(vref, vss)
bcompare compare vss v = v(vtap, vss) < v(vrefc, vss) ? v(vdd, vss) : 0
vsample sample vss pulse(0 1 {period + 4n} 0.1n 0.1n 0.5n {period})
ssample compare below sample vss sample_switch
chold below vss 1p
breset reset_n vss v = v(below, vss) > v(vdd, vss) / 2 ? 0 : v(vrst, vss)
.model sample_switch sw vt=0.5 vh=0 ron=1 roff=1e12
.ends bod_monitor
.include ../../../benches/monitor_bench.inc
.include ../../../benches/response.inc
.end
