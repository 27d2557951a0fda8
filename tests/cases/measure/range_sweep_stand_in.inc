* ideal stand-in for the range sweep cases: the 1.8 V range is taken where range18 passes
* vmon less margin_slope * vmon + margin_offset, the divider draws draw_slope * vmon +
* draw_offset over its string, and broken puts a band below the turn in which both gates
* are low (1) or high (2), or never takes the 1.8 V range (3)
.subckt bod_divider vmon range18 hyst reset_n vref vtap vrefc vrst vss
bturn turn vss v = v(range18, vss) - v(vmon, vss) * (1 - {margin_slope}) + {margin_offset}
bselect select vss v = {broken} > 2.5 ? 0 : 0.5 + 0.5 * tanh(v(turn, vss) / 1m)
bband band vss v = (0.5 + 0.5 * tanh((v(turn, vss) + 0.3) / 1m)) * (0.5 - 0.5 * tanh((v(turn, vss) + 0.1) / 1m))
bsel18 sel18 vss v = {gate_share} * v(vrst, vss) * ({broken} > 1.5 && {broken} < 2.5 ? max(v(select, vss), v(band, vss)) : v(select, vss)) * ({broken} > 0.5 && {broken} < 1.5 ? 1 - v(band, vss) : 1)
bsel33 sel33 vss v = {gate_share} * v(vrst, vss) * (1 - v(select, vss)) * ({broken} > 0.5 && {broken} < 1.5 ? 1 - v(band, vss) : 1)
btap33 tap33 vss v = v(vmon, vss) * 24 / 116
btap18 tap18 vss v = v(vmon, vss) * 43 / 116
breplica33 replica33 vss v = v(vref, vss)
breplica18 replica18 vss v = v(vref, vss)
rstring vmon vss 800k
bdraw vmon vss i = {draw_slope} * v(vmon, vss) + {draw_offset}
bpin range18 vss i = {pin_draw}
rtap vtap vss 1g
rrefc vrefc vss 1g
.ends bod_divider

.subckt bod_string top trip33 release33 trip18 release18 bottom plate vss
rstring top bottom 800k
.ends bod_string

* comparator input gate
.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1 as=0 ad=0 ps=0 pd=0
cgate g s 100f
.ends sg13_lv_nmos

.include ../../../benches/range_sweep.inc

.control
echo "ran = 1"
.endc
