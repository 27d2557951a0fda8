bod_divider kickback common mode
.include $ROOT/circuits/bod_divider.spice

* rail at each trip level; the comparator's drains swing 1.2 V at 10 MHz and couple
* 24 fC into each input, falling at evaluation and rising at precharge
vmon33source vmon33 0 2.9
vmon18source vmon18 0 1.62
vrefsource refsource 0 0.6
rref33 refsource vref33 1k
rref18 refsource vref18 1k
vrstsource vrst 0 {vrst}
rrange33 range33 0 1k
xdivider33 vmon33 range33 0 vrst vref33 vtap33 vrefc33 vrst 0 bod_divider
xdivider18 vmon18 vmon18 0 vrst vref18 vtap18 vrefc18 vrst 0 bod_divider

xinputp33 0 vtap33 0 0 sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinputn33 0 vrefc33 0 0 sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinputp18 0 vtap18 0 0 sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinputn18 0 vrefc18 0 0 sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* drain swing starts at 5 us, after the networks have settled
vdrain drainsource 0 pulse({vdd} 0 5u 0.5n 0.5n 49.5n 100n)
rdrain drainsource drain 100
ckickp33 drain vtap33 20f
ckickn33 drain vrefc33 20f
ckickp18 drain vtap18 20f
ckickn18 drain vrefc18 20f

.options method=gear reltol=1e-4
.tran 0.2n 7.05u

.control
set num_threads=1
save vtap33 vrefc33 vtap18 vrefc18
run
let difference33 = v(vtap33) - v(vrefc33)
let difference18 = v(vtap18) - v(vrefc18)

* quiet difference, then at the 21st decision and just before it
meas tran quiet33 find difference33 at=4.99u
meas tran quiet18 find difference18 at=4.99u
meas tran before33 find difference33 at=6.9999u
meas tran before18 find difference18 at=6.9999u
meas tran high33 max difference33 from=7u to=7.005u
meas tran low33 min difference33 from=7u to=7.005u
meas tran high18 max difference18 from=7u to=7.005u
meas tran low18 min difference18 from=7u to=7.005u
let residue33_mv = (before33 - quiet33) * 1e3
let residue18_mv = (before18 - quiet18) * 1e3
let during33_mv = (max(abs(high33 - quiet33), abs(low33 - quiet33))) * 1e3
let during18_mv = (max(abs(high18 - quiet18), abs(low18 - quiet18))) * 1e3
echo "residue33_mv = $&residue33_mv"
echo "residue18_mv = $&residue18_mv"
echo "during33_mv = $&during33_mv"
echo "during18_mv = $&during18_mv"
.endc
.end
