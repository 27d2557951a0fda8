comparator and latch decision time
.options method=gear reltol=1e-4
.param vdiff=0
.param vcm=0.6
.param rlen=21.5u
.csparam vhalf={vdd/2}

vvdd vdd 0 {vdd}
vvss vss 0 0

* clock, first rising edge at 50 ns
vclk clocksource 0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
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
save clk set_n reset_n below xcomparator.fp xcomparator.fn

* threshold search on the first decision, inp above inn leaves below low
let low = -0.02
let high = 0.02
let mid = 0
let step = 0
let threshold = 0
let threshold_mv = 0
let vtest = 0
while step < 12
  let mid = (low+high)/2
  alterparam vdiff = $&mid
  alterparam startbelow = 0
  reset
  tran 0.01n 95n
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

* 2 mV beyond the threshold on each side, each from the opposite latched state
* A time is printed only when the latch started opposite and ended decided, because a failed
* meas keeps its old value.
setplot const
let misses = 0
let sign = -1
while sign < 2
  let vtest = threshold+sign*0.002
  let startstate = (1+sign)/2
  alterparam vdiff = $&vtest
  alterparam startbelow = $&startstate
  reset
  tran 0.01n 95n
  let reached = time[length(time)-1]
  meas tran tclock when v(clk)=vhalf rise=1
  meas tran startlevel find v(below) at=49n
  meas tran belowend find v(below) at=94n
  if sign < 0
    meas tran tbelow when v(below)=vhalf rise=1
    meas tran loser min v(xcomparator.fp) from=50n to=95n
    let decided = (startlevel lt vhalf) and (belowend gt vhalf)
  else
    meas tran tbelow when v(below)=vhalf fall=1
    meas tran loser min v(xcomparator.fn) from=50n to=95n
    let decided = (startlevel gt vhalf) and (belowend lt vhalf)
  end
  let decided = decided and (reached gt 94.9e-9)
  let time_ns = (tbelow-tclock)*1e9
  set time_text = "$&time_ns"
  set loser_text = "$&loser"
  set decided_text = "$&decided"
  setplot const
  destroy all
  let overdrive_mv = sign*2
  echo "overdrive_mv = $&overdrive_mv"
  if $decided_text > 0.5
    echo "time_ns = $time_text"
    echo "loser_low_v = $loser_text"
  else
    let misses = misses+1
  end
  let sign = sign+2
end
echo "misses = $&misses"
.endc
.end
