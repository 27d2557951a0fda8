bod_vrst_detector rising and falling trips
.include $ROOT/circuits/bod_vrst_detector.spice

vrstsource rstsource 0 pwl(0 0 {ramp} {vrst} {ramp + 0.2m} {vrst} {2*ramp + 0.2m} 0)
rrstsource rstsource vrst 10
vddsource vdd 0 {vdd}

xdetector vrst vrst_ok vdd 0 bod_vrst_detector
* por input of the debounce reset, as in bod_monitor
xporgate por_gated vdd vrst_ok vdd 0 sg13g2_and2_1
xwirepor por_gated 0 cparasitic c=2f

* Copy of a tap switch with the tap at the trip's 0.6 V and its gate on vrst, as the range latch
* drives it. It is taken as on at 1 Mohm, with which the tap (135 kohm, 0.2 pF) still settles to
* 0.1% within the sixteen fast-mode decisions that precede a release.
vtap tapsource 0 0.605
vswitched switched 0 0.6
xswitch tapsource vrst switched 0 sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* The ramps take 2 ms each way. The diodes carry only picoamperes near the trip, so the detector
* lags a falling vrst by far more than a rising one.
.param ramp=2m
.csparam vddc={vdd}
.csparam vrstc={vrst}
.csparam rampc={ramp}
.options method=gear reltol=1e-4
.tran 100n {2*ramp + 0.2m} 0 1u

.control
set num_threads=1
save v(vrst) v(vrst_ok) v(por_gated) i(vswitched) i(vrstsource) i(vddsource)
let half = vddc/2
let switch_current = 0.005/1e6

* static trips, swept up and then down from the last point
set rise_text = "none"
set switch_text = "none"
set vrst_current_text = "none"
set vdd_current_text = "none"
dc vrstsource 0 $&vrstc 1m
let through = i(vswitched)
meas dc rise_at find v(vrst) when v(vrst_ok)=half rise=1
set rise_text = "$&rise_at"
meas dc switch_at find v(vrst) when through=switch_current rise=1
set switch_text = "$&switch_at"
let top = length(v(vrst)) - 1
let vrst_current = -i(vrstsource)[top] * 1e9
let vdd_current = -i(vddsource)[top] * 1e9
set vrst_current_text = "$&vrst_current"
set vdd_current_text = "$&vdd_current"

set fall_text = "none"
dc vrstsource $&vrstc 0 -1m
meas dc fall_at find v(vrst) when v(vrst_ok)=half fall=1
set fall_text = "$&fall_at"

* the same on the ramps
set ramp_rise_text = "none"
set ramp_fall_text = "none"
run
meas tran ramp_rise_at find v(vrst) when v(vrst_ok)=half rise=1
set ramp_rise_text = "$&ramp_rise_at"
meas tran ramp_fall_at find v(vrst) when v(vrst_ok)=half fall=1
set ramp_fall_text = "$&ramp_fall_at"
meas tran gate_rise_at find v(vrst) when v(por_gated)=half rise=1
meas tran gate_fall_at find v(vrst) when v(por_gated)=half fall=1
let gate_skew_mv = (gate_rise_at - ramp_rise_at) * 1e3

echo "rise_v = $rise_text"
echo "fall_v = $fall_text"
echo "switch_v = $switch_text"
let switch_margin = $rise_text - $switch_text
echo "switch_margin_v = $&switch_margin"
echo "ivrst_na = $vrst_current_text"
echo "ivdd_na = $vdd_current_text"
echo "ramp_rise_v = $ramp_rise_text"
echo "ramp_fall_v = $ramp_fall_text"
echo "gate_skew_mv = $&gate_skew_mv"
.endc
.end
