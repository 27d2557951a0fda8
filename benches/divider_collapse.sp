bod_divider rail collapse with vrst present
.include $ROOT/circuits/bod_divider.spice

* rail falls to 0 V and later to 0.8 V in 10 ns, 3.3 V range and 1.8 V range
.param edge=10n
vmon33source monsource33 0 pwl(0 3.3 2u 3.3 {2u+edge} 0 6u 0 {6u+edge} 3.3 8u 3.3 {8u+edge} 0.8 10u 0.8)
rmon33source monsource33 vmon33 10
vmon18source monsource18 0 pwl(0 1.8 2u 1.8 {2u+edge} 0 6u 0 {6u+edge} 1.8 8u 1.8 {8u+edge} 0.8 10u 0.8)
rmon18source monsource18 vmon18 10
vrefsource refsource 0 0.6
rref33 refsource vref33 1k
rref18 refsource vref18 1k
vrstsource vrst 0 {vrst}

* range18 low through 1k, and tied to the rail
rrange33 range33 0 1k
xdivider33 vmon33 range33 0 vrst vref33 vtap33 vrefc33 vrst 0 bod_divider
xdivider18 vmon18 vmon18 0 vrst vref18 vtap18 vrefc18 vrst 0 bod_divider

* comparator input gates
xinputp33 0 vtap33 0 0 sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinputn33 0 vrefc33 0 0 sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinputp18 0 vtap18 0 0 sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinputn18 0 vrefc18 0 0 sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.options method=gear reltol=1e-4
.tran 1n 10u

.control
set num_threads=1
save vtap33 vrefc33 vtap18 vrefc18 xdivider33.sel33 xdivider18.sel18
run
let difference33 = v(vtap33) - v(vrefc33)
let difference18 = v(vtap18) - v(vrefc18)

* from the start of the edge until vtap falls below vrefc
meas tran zero33 when difference33=0 fall=1 td=2u
meas tran low33 when difference33=0 fall=1 td=8u
meas tran zero18 when difference18=0 fall=1 td=2u
meas tran low18 when difference18=0 fall=1 td=8u
let zero33_ns = (zero33 - 2u) * 1e9
let low33_ns = (low33 - 8u) * 1e9
let zero18_ns = (zero18 - 2u) * 1e9
let low18_ns = (low18 - 8u) * 1e9
echo "zero33_ns = $&zero33_ns"
echo "low33_ns = $&low33_ns"
echo "zero18_ns = $&zero18_ns"
echo "low18_ns = $&low18_ns"

* margin below vrefc 100 ns after the edge and at the end of the 4 us collapse
meas tran margin33 find difference33 at=2.1u
meas tran margin18 find difference18 at=2.1u
meas tran end33 find difference33 at=5.99u
meas tran end18 find difference18 at=5.99u
let margin33_mv = margin33 * 1e3
let margin18_mv = margin18 * 1e3
let end33_mv = end33 * 1e3
let end18_mv = end18 * 1e3
echo "margin33_mv = $&margin33_mv"
echo "margin18_mv = $&margin18_mv"
echo "end33_mv = $&end33_mv"
echo "end18_mv = $&end18_mv"

* chosen switch gate while the rail is at 0 V
meas tran gate33 find v(xdivider33.sel33) at=5.99u
meas tran gate18 find v(xdivider18.sel18) at=5.99u
echo "gate33_v = $&gate33"
echo "gate18_v = $&gate18"
.endc
.end
