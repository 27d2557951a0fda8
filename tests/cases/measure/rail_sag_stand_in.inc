* ideal stand-in for the rail sag cases: the divider takes the 1.8 V range where range18 is
* above vmon less turn_margin (never where only33 is 1), and the core decides 4 ns after each
* rising clock edge
.subckt bod_divider vmon range18 hyst reset_n vref vtap vrefc vrst vss
bselect select vss v = v(range18, vss) > v(vmon, vss) - {turn_margin} && {only33} < 0.5 ? 1 : 0
btap vtap vss v = v(select, vss) > 0.5 ? v(vmon, vss) * 43 / 116 : v(vmon, vss) * 24 / 116
bref vrefc vss v = v(vref, vss)
.ends bod_divider

.subckt bod_core clk vtap vrefc brownout below reset_n vdd vrst vss
bcompare compare vss v = v(vtap, vss) < v(vrefc, vss) ? v(vdd, vss) : 0
bsample sample vss v = v(clk, vss) > v(vdd, vss) / 2 ? 1 : 0
rdelay sample sample_late_in 1k
cdelay sample_late_in vss 4p
ssample compare below sample_late_in vss sample_switch
chold below vss 1p
rreset reset_n vss 1meg
.model sample_switch sw vt=0.5 vh=0 ron=1 roff=1e12
.ends bod_core

.subckt sg13g2_inv_1 y a vdd vss
rload a vss 1g
.ends sg13g2_inv_1

.subckt sg13g2_tielo y vdd vss
rtie y vss 1
.ends sg13g2_tielo

.include ../../../benches/rail_sag.inc

.control
echo "ran = 1"
.endc
