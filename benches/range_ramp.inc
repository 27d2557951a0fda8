* vrst rises over 1 us, then the rail from 0 V to 3.3 V over 100 us from 5 us on, with range18
* held at 1.2 V through 1k
.param ramp=100u
.csparam ramp_time={ramp}
vrst vrst 0 pwl(0 0 1u {vrst})
vrefsource refsource 0 0.6
rref refsource vref 1k
vmonsource monsource 0 pwl(0 0 5u 0 {5u + ramp} 3.3)
rmonsource monsource vmon 10
vpinsource pinsource 0 1.2
rpin pinsource range18 1k
xdivider vmon range18 0 vrst vref vtap vrefc vrst 0 bod_divider

* comparator input gates
xinputp 0 vtap 0 0 sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinputn 0 vrefc 0 0 sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.options method=gear reltol=1e-4
.tran 10n {25u + ramp} 0 100n

.control
set num_threads=1
save vmon v(xdivider.sel33) v(xdivider.sel18)
run

* the range at the start and the end (1 for 1.8 V), and the rail at each change
let stop_time = 25u + ramp_time
let finished = time[length(time) - 1] ge stop_time * 0.9999
set finished_text = "$&finished"
if $finished_text gt 0.5
  let gap = v(xdivider.sel18) - v(xdivider.sel33)
  let start_range = gap[0] gt 0
  let end_range = gap[length(gap) - 1] gt 0
  echo "ramp_start_range18 = $&start_range"
  let change = 1
  while change lt 5
    let change_time = -1
    meas tran change_time when gap=0 cross=$&change
    if change_time gt 0
      meas tran change_rail find v(vmon) at=$&change_time
      let change_us = change_time * 1e6
      echo "ramp_change_us = $&change_us"
      echo "ramp_change_rail_v = $&change_rail"
    end
    let change = change + 1
  end
  echo "ramp_end_range18 = $&end_range"
end
.endc
