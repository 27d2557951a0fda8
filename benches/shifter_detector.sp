shifter vdd detector trip
xdut vss out_n vdd vrst vss bod_shifter
cload out_n vss 1p

vvdd vdd 0 pwl(0 0 2u 0 16u 1.4 30u 1.4 44u 0)
vvrst vrst 0 pwl(0 0 1u {vrst})
vvss vss 0 0

.csparam vrstc={vrst}
.options method=gear reltol=1e-4
.save v(vdd) v(xdut.vddok) v(out_n)
.tran 1n 44u

.control
set num_threads=1
run
let halfr = vrstc/2
meas tran upok find v(vdd) when v(xdut.vddok)=halfr rise=1 td=2u
meas tran downok find v(vdd) when v(xdut.vddok)=halfr fall=1 td=2u
meas tran upout find v(vdd) when v(out_n)=halfr rise=1 td=2u
meas tran downout find v(vdd) when v(out_n)=halfr fall=1 td=2u
let tripup = upok
let tripdown = downok
let releasev = upout
let assertv = downout
echo "detector_rise_vdd_v = $&tripup"
echo "detector_fall_vdd_v = $&tripdown"
echo "release_vdd_v = $&releasev"
echo "assert_vdd_v = $&assertv"
.endc
.end
