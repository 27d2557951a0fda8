decision time of the core against overdrive, both signs, fast mode
* the decision bench's circuit and threshold search, then the overdrive sweep
.include decision.inc

.control
let overdrives = vector(14)
let magnitudes = vector(7)
let magnitudes[0] = 0.5m
let magnitudes[1] = 1m
let magnitudes[2] = 2m
let magnitudes[3] = 5m
let magnitudes[4] = 10m
let magnitudes[5] = 20m
let magnitudes[6] = 50m
let index = 0
while index lt 7
  let overdrives[2 * index] = magnitudes[index]
  let overdrives[2 * index + 1] = -magnitudes[index]
  let index = index + 1
end

* each overdrive starts from the opposite latched state, 10 mV beyond the threshold
let index = 0
while index lt 14 and stopped eq 0
  let overdrive = overdrives[index]
  let sign = overdrive / abs(overdrive)
  let opposite = threshold - sign * 0.01
  let target = threshold + overdrive
  alterparam first = $&opposite
  alterparam second = $&target
  reset
  tran 0.1n 1.3u
  let finished = time[length(time) - 1] ge 1.3u * 0.9999
  set finished_text = "$&finished"
  set time_text = "0"
  set valid_text = "0"
  set valid_end_text = "0"
  if $finished_text gt 0.5
    meas tran clock_edge when v(clk)=$&half_vdd rise=3
    meas tran before find v(below) at=1.1u
    meas tran decision find v(below) at=1.28u
    if sign gt 0
      meas tran output_edge when v(below)=$&half_vdd fall=1 from=1.15u
    else
      meas tran output_edge when v(below)=$&half_vdd rise=1 from=1.15u
    end
    let time_ns = (output_edge - clock_edge) * 1e9
    let right_start = (sign gt 0 and before gt half_vdd) or (sign lt 0 and before lt half_vdd)
    let right_end = (sign gt 0 and decision lt half_vdd) or (sign lt 0 and decision gt half_vdd)
    set time_text = "$&time_ns"
    set valid_text = "$&right_start"
    set valid_end_text = "$&right_end"
  end
  setplot const
  destroy all
  if $finished_text lt 0.5
    let stopped = stopped + 1
  end
  * a run that stopped, or a latch that did not start opposite and end decided, prints no time
  let overdrive_mv = overdrive * 1000
  echo "curve_overdrive_mv = $&overdrive_mv"
  if stopped eq 0 and $valid_text gt 0.5 and $valid_end_text gt 0.5
    echo "curve_time_ns = $time_text"
  else
    echo "curve_missed = 1"
  end
  let index = index + 1
end
.endc
.end
