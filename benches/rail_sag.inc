* divider and drawn core as in the trip search, fast mode; the rail falls from 3.3 V to 2.0 V
* over 1 us from 1 us on, and range18 is held at pin_level through 1k, or tied to the rail
.param pin_level=0.6 tied=0 period=100n
xdivider vmon range18 0 vrst vref_in vtap vrefc vrst 0 bod_divider
xcore clk vtap vrefc brownout below reset_n vdd vrst 0 bod_core
xnext below_next below vdd 0 sg13g2_inv_1
xbrownout brownout vdd 0 sg13g2_tielo
cload reset_n 0 1p

vdd vdd 0 {vdd}
vrst vrst 0 {vrst}
vref vref 0 0.6
rref vref vref_in 1k

vmonsource monsource 0 pwl(0 3.3 1u 3.3 2u 2.0)
rmonsource monsource vmon 10
vpin pinsource 0 {pin_level}
rpin pinsource range18 {tied ? 1g : 1k}
rtie vmon range18 {tied ? 1k : 1g}

vclk clk_source 0 pulse(0 {vdd} {period} 0.5n 0.5n {period/2 - 0.5n} {period})
rclk clk_source clk 100

.csparam half_vdd={vdd/2}
.csparam clock_period={period}

.control
set num_threads=1
save v(below)
setplot const

* decisions read at each falling clock edge from 3 us to 7 us, 1 us after the rail settles
let first_edge = 3u + clock_period / 2
let stop_time = 7u
let max_step = clock_period / 50
let levels = vector(5)
let levels[0] = 0.6
let levels[1] = 0.9
let levels[2] = 1.2
let levels[3] = 1.5
let levels[4] = 0
let misses = 0
let control_below = 0
let finished_all = 1
let case = 0
while case lt 5
  let level = levels[case]
  let tie = case ge 4
  alterparam pin_level = $&level
  alterparam tied = $&tie
  reset
  tran 1n $&stop_time 0 $&max_step
  let finished = time[length(time) - 1] ge stop_time * 0.9999
  set finished_text = "$&finished"
  set above_text = "none"
  set below_text = "none"
  if $finished_text gt 0.5
    let above_count = 0
    let below_count = 0
    let edge = first_edge
    while edge lt stop_time
      meas tran decision find v(below) at=$&edge
      let above_count = above_count + (decision lt half_vdd)
      let below_count = below_count + (decision ge half_vdd)
      let edge = edge + clock_period
    end
    set above_text = "$&above_count"
    set below_text = "$&below_count"
  end
  setplot const
  destroy all

  * a case whose transient stopped leaves its counts unread, and nothing is printed
  if $finished_text lt 0.5
    let finished_all = 0
  else
    if case lt 4
      let misses = misses + $above_text
      echo "case range18 $&level V: $above_text of the decisions above, $below_text below"
    else
      let control_below = $below_text
      echo "case range18 tied to the rail: $above_text of the decisions above, $below_text below"
    end
  end
  let case = case + 1
end
if finished_all gt 0.5
  echo "sag_misses = $&misses"
  echo "sag_control_below = $&control_below"
end
.endc
