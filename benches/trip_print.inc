* a trip outside its bracket prints no figure, so its row fails
.control
let error_mv = (trip_fast - nominal) * 1000
let error_slow_mv = (trip_slow - nominal) * 1000
let shift_mv = error_slow_mv - error_mv
if stopped
  echo "stopped_step = $&step"
end
if fast_inside
  echo "trip_fast_v = $&trip_fast"
  echo "error_mv = $&error_mv"
end
if fast_inside and bracket_ok
  echo "trip_slow_v = $&trip_slow"
  echo "error_slow_mv = $&error_slow_mv"
  echo "mode_shift_mv = $&shift_mv"
end
.endc
