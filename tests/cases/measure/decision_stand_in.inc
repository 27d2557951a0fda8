* ideal stand-in and bench for the decision measurement cases; each case sets the parameters
.subckt rhigh a b bn w=1u l=1u
r1 a b {1360 * l / w}
.ends rhigh
.subckt cap_cmim top bottom w=1u l=1u
c1 top bottom {1.5e-3 * w * l}
.ends cap_cmim
.subckt sg13g2_inv_1 y a vdd vss
by y vss v = v(a, vss) > v(vdd, vss) / 2 ? 0 : v(vdd, vss)
.ends sg13g2_inv_1
.subckt sg13g2_tielo l_lo vdd vss
rtie l_lo vss 1
.ends sg13g2_tielo
* below is high while inp - inn is under the threshold, sampled on a copy of clk delayed by delay
.subckt bod_core clk inp inn brownout below reset_n vdd vrst vss
bcompare compare vss v = {stuck} > 0.5 ? 0 : (v(inp, vss) - v(inn, vss) < {offset} ? v(vdd, vss) : 0)
bclock clock_copy vss v = v(clk, vss)
tdelay clock_copy vss clock_late vss z0=50 td={delay}
rterm clock_late vss 50
ssample compare below clock_late vss sample_switch
chold below vss 1p
rreset reset_n vrst 1k
.model sample_switch sw vt=0.6 vh=0 ron=1 roff=1e12
.ends bod_core
.include ../../../benches/decision.inc
