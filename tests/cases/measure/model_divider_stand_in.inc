* ideal stand-ins for the model bench's divider measurement: ratios 0.2 and 0.375, release
* ratios 0.19 and 0.35 with hyst high and reset_n low, first-order lags of 10 ns and 30 ns, and
* vrefc 2 mV above vref
.param vdd=1.2 vrst=3.3

.subckt bod_divider vmon range18 hyst reset_n vref vtap vrefc vrst vss
brelease release vss v = v(hyst, vss) > v(vrst, vss) / 2 && v(reset_n, vss) < v(vrst, vss) / 2 ? 1 : 0
btarget33 target33 vss v = v(vmon, vss) * (v(release, vss) > 0.5 ? 0.19 : 0.2)
rlag33 target33 lag33 10k
clag33 lag33 vss 1p
btarget18 target18 vss v = v(vmon, vss) * (v(release, vss) > 0.5 ? 0.35 : 0.375)
rlag18 target18 lag18 30k
clag18 lag18 vss 1p
btap vtap vss v = v(range18, vss) > 0.5 ? v(lag18, vss) : v(lag33, vss)
brefc vrefc vss v = v(vref, vss) + 2m
.ends bod_divider

.subckt bod_core clk inp inn brownout below reset_n vdd vrst vss
rinput inp vss 1g
rbelow below vss 1k
rreset reset_n vrst 1k
.ends bod_core

.subckt sg13g2_inv_1 y a vdd vss
by y vss v = v(a, vss) > v(vdd, vss) / 2 ? 0 : v(vdd, vss)
.ends sg13g2_inv_1

.subckt sg13g2_tielo l_lo vdd vss
rtie l_lo vss 1
.ends sg13g2_tielo
