* ideal stand-ins for the blocks, so that a bench's measurement meets a known answer
.param vdd=1.2 vrst=3.3

.subckt bod_divider vmon range18 hyst reset_n vref vtap vrefc vrst vss
btap vtap vss v = v(range18, vss) > 0.5 ? v(vmon, vss) * 43 / 116 : v(vmon, vss) * 24 / 116
erefc vrefc vss vref vss 1
.ends bod_divider

* below follows inn - inp at once, shifted by the planted offset, and by slow_shift more while
* the clock runs in slow mode
.subckt bod_core clk inp inn brownout below reset_n vdd vrst vss
bbelow below vss v = v(vdd, vss) / 2 * (1 + tanh((v(inn) - v(inp) + {offset + (period > 500n ? slow_shift : 0)}) * 1e5))
breset reset_n vss v = v(brownout, vss) > v(vdd, vss) / 2 ? 0 : v(vrst, vss)
.ends bod_core

.subckt sg13g2_inv_1 y a vdd vss
by y vss v = v(a, vss) > v(vdd, vss) / 2 ? 0 : v(vdd, vss)
.ends sg13g2_inv_1

.subckt sg13g2_tielo l_lo vdd vss
rtie l_lo vss 1
.ends sg13g2_tielo
