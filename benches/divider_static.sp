bod_divider ratios, reference offset and static power
.include $ROOT/circuits/bod_divider.spice

* 3.3 V at first for power, then each trip level in its own range
.param edge=10n
vmonsource monsource 0 pwl(0 3.3 20u 3.3 {20u+edge} 2.9 26u 2.9 {26u+edge} 1.62)
rmonsource monsource vmon 10
vrangesource rangesource 0 pwl(0 0 26u 0 {26u+edge} 1.62)
rrangesource rangesource range18 1k
vrefsource refsource 0 0.6
rrefsource refsource vref 1k
vrstsource vrst 0 {vrst}
.csparam rstlevel={vrst}

xdivider vmon range18 0 vrst vref vtap vrefc vrst 0 bod_divider

* comparator input gates
xinputp 0 vtap 0 0 sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinputn 0 vrefc 0 0 sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.options method=gear reltol=1e-4
.tran 10n 32u

.control
set num_threads=1
save vmon vtap vrefc vref monsource refsource i(vmonsource) i(vrstsource) i(vrefsource)
run

* power after settling, rail at 3.3 V
let monpower = -v(monsource) * i(vmonsource)
let rstpower = -rstlevel * i(vrstsource)
let refpower = -v(refsource) * i(vrefsource)
meas tran mon_w avg monpower from=10u to=20u
meas tran rst_w avg rstpower from=10u to=20u
meas tran ref_w avg refpower from=10u to=20u
let mon_uw = mon_w * 1e6
let rst_uw = rst_w * 1e6
let ref_uw = ref_w * 1e6
let total_uw = mon_uw + rst_uw + ref_uw
echo "mon_uw = $&mon_uw"
echo "rst_uw = $&rst_uw"
echo "ref_uw = $&ref_uw"
echo "total_uw = $&total_uw"

* tap over rail and reference offset in each range
meas tran tap33 find v(vtap) at=25.9u
meas tran mon33 find v(vmon) at=25.9u
meas tran refc33 find v(vrefc) at=25.9u
meas tran ref33 find v(vref) at=25.9u
meas tran tap18 find v(vtap) at=31.9u
meas tran mon18 find v(vmon) at=31.9u
meas tran refc18 find v(vrefc) at=31.9u
meas tran ref18 find v(vref) at=31.9u
let ratio33 = tap33 / mon33
let ratio18 = tap18 / mon18
let tap33_mv = tap33 * 1e3
let tap18_mv = tap18 * 1e3
let offset33_uv = (refc33 - ref33) * 1e6
let offset18_uv = (refc18 - ref18) * 1e6
let trip33_v = 0.6 / ratio33
let trip18_v = 0.6 / ratio18
echo "ratio33 = $&ratio33"
echo "ratio18 = $&ratio18"
echo "tap33_mv = $&tap33_mv"
echo "tap18_mv = $&tap18_mv"
echo "offset33_uv = $&offset33_uv"
echo "offset18_uv = $&offset18_uv"
echo "trip33_v = $&trip33_v"
echo "trip18_v = $&trip18_v"
.endc
.end
