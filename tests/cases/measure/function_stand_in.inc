* ideal stand-in and bench for the function measurement cases; each case sets the parameters
.subckt bod_monitor vmon range18 hyst vref clk por_n reset_n vdd vss vrst
btap vtap vss v = v(range18, vss) > 0.5 ? v(vmon, vss) * 43 / 116 : v(vmon, vss) * 24 / 116
bready ready vss v = ((v(vtap, vss) > v(vref, vss)) && ({ignore_core} > 0.5 || (v(vdd, vss) > 0.9 && v(por_n, vss) > 0.6))) ? 1 : 0
breset reset_n vss v = v(vrst, vss) * ({inverted} > 0.5 ? 1 - v(ready, vss) : v(ready, vss))
.ends bod_monitor
.subckt sg13g2_buf_4 x a vdd vss
bx x vss v = v(a, vss) > v(vdd, vss) / 2 ? v(vdd, vss) : 0
.ends sg13g2_buf_4
.include ../../../benches/function.inc
