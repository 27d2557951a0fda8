* ideal stand-in for the ramp cases: below a rail of 0.8 V the 3.3 V range holds, above it the
* 1.8 V range is taken where range18 is above vmon less 0.25 V (always where stuck18 is 1)
.subckt bod_divider vmon range18 hyst reset_n vref vtap vrefc vrst vss
bselect select vss v = v(vmon, vss) > 0.8 && (v(range18, vss) > v(vmon, vss) - 0.25 || {stuck18} > 0.5) ? 1 : 0
bsel18 sel18 vss v = v(vrst, vss) * v(select, vss)
bsel33 sel33 vss v = v(vrst, vss) * (1 - v(select, vss))
btap vtap vss v = v(vmon, vss) * 24 / 116
bref vrefc vss v = v(vref, vss)
.ends bod_divider

.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1 as=0 ad=0 ps=0 pd=0
cgate g s 100f
.ends sg13_lv_nmos

.include ../../../benches/range_ramp.inc

.control
echo "ran = 1"
.endc
