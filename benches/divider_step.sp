bod_divider rail steps and range changes
.include $ROOT/circuits/bod_divider.spice

* 3.3 V range: 3.3 to 2.85, then 2.95 to 2.85; 1.8 V range: 1.8 to 1.57, then 1.67 to 1.57
* range18 follows the rail level while high, and the range changes both ways
.param edge=10n
vmonsource monsource 0 pwl(0 3.3 2u 3.3 {2u+edge} 2.85 4u 2.85 {4u+edge} 2.95 6u 2.95 {6u+edge} 2.85
+ 8u 2.85 {8u+edge} 1.8 10u 1.8 {10u+edge} 1.57 12u 1.57 {12u+edge} 1.67 14u 1.67 {14u+edge} 1.57
+ 16u 1.57 {16u+edge} 3.3)
rmonsource monsource vmon 10
vrangesource rangesource 0 pwl(0 0 8u 0 {8u+edge} 1.8 10u 1.8 {10u+edge} 1.57 12u 1.57 {12u+edge} 1.67
+ 14u 1.67 {14u+edge} 1.57 16u 1.57 {16u+edge} 0)
rrangesource rangesource range18 1k
vrefsource refsource 0 0.6
rrefsource refsource vref 1k
vrstsource vrst 0 {vrst}

xdivider vmon range18 0 vrst vref vtap vrefc vrst 0 bod_divider

* comparator input gates
xinputp 0 vtap 0 0 sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinputn 0 vrefc 0 0 sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.options method=gear reltol=1e-4
.tran 1n 18u

.control
set num_threads=1
save vtap vrefc
run
let difference = v(vtap) - v(vrefc)

* crossing from the start of each edge
meas tran cross33 when difference=0 fall=1 td=2u
meas tran cross33near when difference=0 fall=1 td=6u
meas tran cross18 when difference=0 fall=1 td=10u
meas tran cross18near when difference=0 fall=1 td=14u
let step33_ns = (cross33 - 2u) * 1e9
let step33near_ns = (cross33near - 6u) * 1e9
let step18_ns = (cross18 - 10u) * 1e9
let step18near_ns = (cross18near - 14u) * 1e9
echo "step33_ns = $&step33_ns"
echo "step33near_ns = $&step33near_ns"
echo "step18_ns = $&step18_ns"
echo "step18near_ns = $&step18near_ns"

* highest difference after each crossing, which must stay below zero
meas tran after33 max difference from={cross33 + 5n} to=3.99u
meas tran after33near max difference from={cross33near + 5n} to=7.99u
meas tran after18 max difference from={cross18 + 5n} to=11.99u
meas tran after18near max difference from={cross18near + 5n} to=15.99u
let after33_mv = after33 * 1e3
let after33near_mv = after33near * 1e3
let after18_mv = after18 * 1e3
let after18near_mv = after18near * 1e3
echo "after33_mv = $&after33_mv"
echo "after33near_mv = $&after33near_mv"
echo "after18_mv = $&after18_mv"
echo "after18near_mv = $&after18near_mv"

* lowest difference, the undershoot below the settled value
meas tran low33 min difference from=2u to=3.99u
meas tran settled33 find difference at=3.99u
let undershoot33_mv = (settled33 - low33) * 1e3
echo "undershoot33_mv = $&undershoot33_mv"
meas tran low18 min difference from=10u to=11.99u
meas tran settled18 find difference at=11.99u
let undershoot18_mv = (settled18 - low18) * 1e3
echo "undershoot18_mv = $&undershoot18_mv"

* back in the 3.3 V range at 3.3 V
meas tran back33 find v(vtap) at=17.99u
let back33_ratio = back33 / 3.3
echo "back33_ratio = $&back33_ratio"
.endc
.end
