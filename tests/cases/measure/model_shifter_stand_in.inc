* ideal stand-ins for the model bench's shifter measurement: reset_n follows brownout and a
* 0.9 V vdd trip 3 ns late, or stays high where stuck is set
.param vdd=1.2 vrst=3.3

.subckt bod_core clk inp inn brownout below reset_n vdd vrst vss
bstate state vss v = {stuck} > 0.5 ? v(vrst, vss) : ((v(brownout, vss) < v(vdd, vss) / 2 && v(vdd, vss) > 0.9) ? v(vrst, vss) : 0)
tdelay state vss late vss z0=50 td=3n
rterm late vss 50
ereset reset_n vss late vss 1
rbelow below vss 1k
.ends bod_core

.subckt sg13g2_inv_1 y a vdd vss
by y vss v = v(a, vss) > v(vdd, vss) / 2 ? 0 : v(vdd, vss)
.ends sg13g2_inv_1

.subckt sg13g2_buf_1 x a vdd vss
bx x vss v = v(a, vss) > v(vdd, vss) / 2 ? v(vdd, vss) : 0
.ends sg13g2_buf_1
