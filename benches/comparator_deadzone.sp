comparator dead zone in slow mode
.options method=gear reltol=1e-4
.param vdiff=0
.param vcm=0.6
.param rlen=21.5u
.csparam vhalf={vdd/2}

vvdd vdd 0 {vdd}
vvss vss 0 0

* clock, first rising edge at 50 ns
vclk clocksource 0 pulse(0 {vdd} 50n 0.5n 0.5n 499.5n 1000n)
rclk clocksource clk 100

* inputs through the tap network
vinp sourcep 0 {vcm+vdiff/2}
vinn sourcen 0 {vcm-vdiff/2}
xrp1 sourcep rp1 vss rhigh w=1u l={rlen} b=0
xrp2 rp1 rp2 vss rhigh w=1u l={rlen} b=0
xrp3 rp2 rp3 vss rhigh w=1u l={rlen} b=0
xrp4 rp3 inp vss rhigh w=1u l={rlen} b=0
xcp inp vss cap_cmim w=14.1u l=14.1u
xrn1 sourcen rn1 vss rhigh w=1u l={rlen} b=0
xrn2 rn1 rn2 vss rhigh w=1u l={rlen} b=0
xrn3 rn2 rn3 vss rhigh w=1u l={rlen} b=0
xrn4 rn3 inn vss rhigh w=1u l={rlen} b=0
xcn inn vss cap_cmim w=14.1u l=14.1u

xcomparator clk inp inn set_n reset_n vdd vss bod_comparator
xlatch set_n reset_n below below_n vdd vss bod_srlatch

* the latch starts in the state opposite to the expected decision
.param startbelow=0
.ic v(below)={startbelow*vdd} v(below_n)={vdd-startbelow*vdd}

.control
set num_threads=1
save clk set_n reset_n below xcomparator.fp xcomparator.fn xcomparator.dp xcomparator.dn

let low = -0.02
let high = 0.02
let mid = 0
let step = 0
let threshold = 0
let threshold_mv = 0
let vtest = 0
* stays at the search bracket when even the largest offset fails
let deadzone_uv = 20000
let stopped = 0
let reached = 0
let failed = 0
let bothlow = 0
let magnitudes = vector(8)
let magnitudes[0] = 3e-3
let magnitudes[1] = 1e-3
let magnitudes[2] = 3e-4
let magnitudes[3] = 1e-4
let magnitudes[4] = 3e-5
let magnitudes[5] = 1e-5
let magnitudes[6] = 3e-6
let magnitudes[7] = 1e-6
let k = 0
let sign = 0
let ok = 0
let mag = 0
let startstate = 0

* threshold on a short decision
while step < 18
  let mid = (low+high)/2
  alterparam vdiff = $&mid
  alterparam startbelow = 0
  reset
  tran 0.01n 95n
  let reached = time[length(time)-1]
  if reached lt 94.9e-9
    let stopped = stopped+1
  end
  meas tran belowend find v(below) at=94n
  if belowend > vhalf
    let low = mid
  else
    let high = mid
  end
  let step = step+1
end
let threshold = (low+high)/2
let threshold_mv = threshold*1000
echo "threshold_mv = $&threshold_mv"

* both signs, shrinking difference, over the whole 500 ns evaluation
while k < 8
  let mag = magnitudes[k]
  let sign = -1
  while sign < 2
    let vtest = threshold+sign*mag
    alterparam vdiff = $&vtest
    let startstate = (1+sign)/2
    alterparam startbelow = $&startstate
    reset
    tran 0.05n 560n
    let reached = time[length(time)-1]
    if reached lt 559.9e-9
      let stopped = stopped+1
    end
    meas tran setlow min v(set_n) from=50n to=550n
    meas tran resetlow min v(reset_n) from=50n to=550n
    meas tran fplow min v(xcomparator.fp) from=50n to=550n
    meas tran fnlow min v(xcomparator.fn) from=50n to=550n
    meas tran fpend find v(xcomparator.fp) at=549n
    meas tran fnend find v(xcomparator.fn) at=549n
    meas tran dpmax max v(xcomparator.dp) from=50n to=550n
    meas tran dnmax max v(xcomparator.dn) from=50n to=550n
    meas tran belowend find v(below) at=549n
    let ok = 0
    if sign < 0
      if setlow < vhalf
        if resetlow > vhalf
          if belowend > vhalf
            let ok = 1
          end
        end
      end
      let loser = fplow
      let loserend = fpend
      let loserstage = dpmax
    else
      if resetlow < vhalf
        if setlow > vhalf
          if belowend < vhalf
            let ok = 1
          end
        end
      end
      let loser = fnlow
      let loserend = fnend
      let loserstage = dnmax
    end
    if reached lt 559.9e-9
      let ok = 0
    end
    let offset_uv = sign*mag*1e6
    echo "case offset_uv $&offset_uv ok $&ok loser_min $&loser loser_end $&loserend loser_stage_max $&loserstage set_min $&setlow reset_min $&resetlow"
    if ok < 1
      let failed = 1
    end
    if setlow < vhalf
      if resetlow < vhalf
        let bothlow = bothlow+1
      end
    end
    let sign = sign+2
  end
  if failed < 1
    let deadzone_uv = mag*1e6
  end
  let k = k+1
end
echo "deadzone_uv = $&deadzone_uv"
echo "both_low_cases = $&bothlow"
echo "stopped_runs = $&stopped"
.endc
.end
