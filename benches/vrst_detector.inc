* Static trips from DC sweeps of vrst up and then down, the tap switch's turn-on (5 mV across
* 1 Mohm) and the currents at the top of the sweep, then the trips on the slow ramps of the
* transient. A level that is not found is not printed.
.control
set num_threads=1
save v(vrst) v(vrst_ok) v(por_gated) i(vswitched) i(vrstsource) i(vddsource)
let half = vddc / 2
let switch_current = 0.005 / 1e6

set rise_text = "-1"
set switch_text = "-1"
set fall_text = "-1"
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
dc vrstsource $&vrstc 0 -1m
meas dc fall_at find v(vrst) when v(vrst_ok)=half fall=1
set fall_text = "$&fall_at"

set ramp_rise_text = "-1"
set ramp_fall_text = "-1"
set gate_rise_text = "-1"
run
meas tran ramp_rise_at find v(vrst) when v(vrst_ok)=half rise=1
set ramp_rise_text = "$&ramp_rise_at"
meas tran ramp_fall_at find v(vrst) when v(vrst_ok)=half fall=1
set ramp_fall_text = "$&ramp_fall_at"
meas tran gate_rise_at find v(vrst) when v(por_gated)=half rise=1
set gate_rise_text = "$&gate_rise_at"

let rise = $rise_text
let fall = $fall_text
let switch_level = $switch_text
let ramp_rise = $ramp_rise_text
let ramp_fall = $ramp_fall_text
let gate_rise = $gate_rise_text
if rise gt 0
  echo "rise_v = $&rise"
  if switch_level gt 0
    let switch_margin = rise - switch_level
    echo "switch_v = $&switch_level"
    echo "switch_margin_v = $&switch_margin"
  end
end
if fall gt 0
  echo "fall_v = $&fall"
end
echo "ivrst_na = $vrst_current_text"
echo "ivdd_na = $vdd_current_text"
if ramp_rise gt 0
  echo "ramp_rise_v = $&ramp_rise"
  if gate_rise gt 0
    let gate_skew = (gate_rise - ramp_rise) * 1e3
    echo "gate_skew_mv = $&gate_skew"
  end
end
if ramp_fall gt 0
  echo "ramp_fall_v = $&ramp_fall"
end
.endc
