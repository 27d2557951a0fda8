* core with its comparator idle, level shifter delay and vdd detector trip
xcore clk inp inn brownout below reset_n vdd vrst 0 bod_core
xnext below_next below vdd 0 sg13g2_inv_1
xdriver brownout brownout_source vdd 0 sg13g2_buf_1
cload reset_n 0 1p
vsupply vdd 0 pwl(0 {vdd} 3u {vdd} 43u {vdd - 0.8})
vrst vrst 0 {vrst}
vinp inp 0 0.6
vinn inn 0 0.6
vclk clk 0 0
vbrownout brownout_source 0 pwl(0 0 0.5u 0 0.5005u {vdd} 1.5u {vdd} 1.5005u 0)

.csparam half_vdd={vdd/2}
.csparam half_vrst={vrst/2}

.control
set num_threads=1
save v(brownout) v(reset_n) v(vdd)

* shifter, with steps fine enough for its edges
tran 0.1n 2.5u 0 0.2n
meas tran brownout_rise when v(brownout)=$&half_vdd rise=1
meas tran reset_fall when v(reset_n)=$&half_vrst fall=1
meas tran brownout_fall when v(brownout)=$&half_vdd fall=1
meas tran reset_rise when v(reset_n)=$&half_vrst rise=1
let assert_ns = (reset_fall - brownout_rise) * 1e9
let release_ns = (reset_rise - brownout_fall) * 1e9
echo "shifter_ns = $&assert_ns"
echo "shifter_release_ns = $&release_ns"

* vdd detector, on the slow fall of vdd
tran 1n 45u 0 5n
meas tran detector_fall when v(reset_n)=$&half_vrst fall=2
meas tran vdd_trip_v find v(vdd) at=$&detector_fall
echo "vdd_trip_v = $&vdd_trip_v"
.endc
