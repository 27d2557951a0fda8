shifter power sequences with vrst present
* low holds in at 0, high holds in at vdd
xlow inlow out_low vdd vrst vss bod_shifter
xhigh inhigh out_high vdd vrst vss bod_shifter
clow out_low vss 1p
chigh out_high vss 1p
rlow inlow vss 100
rhigh inhigh vdd 100

* vrst first, a slow ramp up and down, 50 us off, ramp up, then a sudden loss
vvrst vrst 0 pwl(0 0 1u {vrst})
vvdd vdd 0 pwl(0 0 5u 0 15u {vdd} 30u {vdd} 40u 0 90u 0 100u {vdd} 110u {vdd} 110.01u 0 160u 0)
vvss vss 0 0

.csparam vddc={vdd}
.csparam vrstc={vrst}
.options method=gear reltol=1e-4
.save v(vdd) v(out_low) v(out_high)
.tran 1n 160u

.control
set num_threads=1
run
let halfr = vrstc/2
meas tran vrst_first max v(out_low) from=2u to=5u
meas tran trel1 when v(out_low)=halfr rise=1
meas tran tass1 when v(out_low)=halfr fall=1
meas tran off_max max v(out_low) from=45u to=90u
meas tran trel2 when v(out_low)=halfr rise=2
meas tran tass2 when v(out_low)=halfr fall=2
meas tran loss_end find v(out_low) at=160u
meas tran high_max max v(out_high) from=2u to=160u
meas tran vrel1 find v(vdd) when v(out_low)=halfr rise=1
meas tran vass1 find v(vdd) when v(out_low)=halfr fall=1
meas tran vrel2 find v(vdd) when v(out_low)=halfr rise=2
let vrstfirst = vrst_first
let releasev = vrel1
let assertv = vass1
let releasev2 = vrel2
let offmax = off_max
let loss_us = (tass2 - 110.01e-6)*1e6
let lossend = loss_end
let highmax = high_max
echo "out_vrst_first_v = $&vrstfirst"
echo "release_vdd_v = $&releasev"
echo "assert_vdd_v = $&assertv"
echo "release_vdd_v = $&releasev2"
echo "out_max_vdd_off_v = $&offmax"
echo "loss_to_reset_us = $&loss_us"
echo "out_after_loss_v = $&lossend"
echo "out_max_in_high_v = $&highmax"
.endc
.end
