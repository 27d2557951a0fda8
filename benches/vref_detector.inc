* Level of vref at which vref_ok rises and falls on DC sweeps, the detector's own current from
* vdd with vref at 0.6 V, and the lowest por_gated and vref_ok over a transient with core-supply
* ripple from 2 us on. A level that is not found is not printed.
.control
set num_threads=1
let half = vddc / 2

set rise_text = "-1"
set fall_text = "-1"
set current_text = "-1"
dc vrefsource 0 0.7 0.5m
meas dc rise_at find v(vref) when v(vref_ok)=half rise=1
set rise_text = "$&rise_at"
let own = i(vddsource) + i(vgatesupply)
meas dc present_current find own at=0.6
set current_text = "$&present_current"
dc vrefsource 0.7 0 -0.5m
meas dc fall_at find v(vref) when v(vref_ok)=half fall=1
set fall_text = "$&fall_at"

let rise = $rise_text
let fall = $fall_text
let current = $current_text
if rise gt 0
  echo "rise_v = $&rise"
end
if fall gt 0
  echo "fall_v = $&fall"
end
if current lt 0
  let current_na = -current * 1e9
  echo "ivdd_na = $&current_na"
end

* ripple
set gate_text = "-1"
set ok_text = "-1"
run
let reached = time[length(time) - 1]
if reached ge 10u * 0.9999
  meas tran gate_low min v(por_gated) from=2u to=10u
  set gate_text = "$&gate_low"
  meas tran ok_low min v(vref_ok) from=2u to=10u
  set ok_text = "$&ok_low"
end
let gate_lowest = $gate_text
let ok_lowest = $ok_text
if gate_lowest ge 0
  let ripple_dips = (gate_lowest lt half) + (ok_lowest lt half)
  echo "ripple_gate_low_v = $&gate_lowest"
  echo "ripple_ok_low_v = $&ok_lowest"
  echo "ripple_dips = $&ripple_dips"
end
.endc
