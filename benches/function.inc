* power-up, dips, collapses, a range change and loss of the core supply, then slow mode
xmonitor vmon range18 vref_in clk por_n reset_n vdd 0 vrst bod_monitor
cload reset_n 0 1p

vref vref 0 0.6
rref vref vref_in 1k

* fast mode: vrst first, then the rail, then vdd and por_n
vrst vrst 0 pwl(0 0 1u {vrst})
vdd vdd 0 pwl(0 0 3u 0 4u {vdd} 28u {vdd} 29u 0)
vpor por_source 0 pwl(0 0 5u 0 5.01u {vdd} 28u {vdd} 28.01u 0)
rpor por_source por_n 100
vmon vmon 0 pwl(0 0 2u 0 2.5u 3.3 8u 3.3 8.01u 2.7 9u 2.7 9.01u 3.3 12u 3.3 12.01u 0 13u 0 13.1u 3.3 16u 3.3 16.1u 1.8 20u 1.8 20.01u 1.5 21u 1.5 21.01u 1.8 24u 1.8 24.01u 0 25u 0 25.1u 1.8 35u 1.8)
vrange range_source 0 pwl(0 0 17u 0 17.01u 1.8 20u 1.8 20.01u 1.5 21u 1.5 21.01u 1.8 24u 1.8 24.01u 0 25u 0 25.1u 1.8 35u 1.8)
rrange range_source range18 1k

* the clock buffer sits on vdd, so the clock goes when vdd goes
vclk clk_source 0 pulse(0 {vdd} 4u 0.5n 0.5n {period/2 - 0.5n} {period})
rclk clk_source clk_in 100
xclock clk clk_in vdd 0 sg13g2_buf_4

.csparam vdd_value={vdd}
.csparam vrst_value={vrst}

.control
set num_threads=1
save v(reset_n)
setplot const

* expected reset_n levels, 1 high and 0 low
let check_times = vector(18)
let check_levels = vector(18) * 0
let check_times[0] = 2u
let check_times[1] = 4.9u
let check_times[2] = 7.5u
let check_levels[2] = 1
let check_times[3] = 8.6u
let check_times[4] = 11.5u
let check_levels[4] = 1
let check_times[5] = 12.4u
let check_times[6] = 15.5u
let check_levels[6] = 1
let check_times[7] = 16.6u
let check_times[8] = 19.5u
let check_levels[8] = 1
let check_times[9] = 20.6u
let check_times[10] = 23.5u
let check_levels[10] = 1
let check_times[11] = 24.4u
let check_times[12] = 27.5u
let check_levels[12] = 1
let check_times[13] = 30u
let check_times[14] = 34.5u
let check_times[15] = 19u
let check_levels[15] = 1
let check_times[16] = 23.5u
let check_times[17] = 42.5u
let check_levels[17] = 1

tran 1n 35u 0 0.5n
let fails = 0
let check_index = 0
while check_index lt 15
  let at_time = check_times[check_index]
  meas tran level_seen find v(reset_n) at=$&at_time
  set seen_text = "$&level_seen"
  let wanted = check_levels[check_index]
  let miss = (wanted gt 0.5 and $seen_text lt 0.9 * vrst_value) or (wanted lt 0.5 and $seen_text gt 0.1 * vrst_value)
  echo "fast mode at $&at_time s: reset_n $seen_text V, expected level $&wanted, miss $&miss"
  let fails = fails + miss
  let check_index = check_index + 1
end
set fast_fails = "$&fails"
setplot const
destroy all

* slow mode: supplies up, release, one dip and its recovery
alter @vrst[pwl] = [ 0 $&vrst_value 50u $&vrst_value ]
alter @vdd[pwl] = [ 0 $&vdd_value 50u $&vdd_value ]
alter @vpor[pwl] = [ 0 0 0.5u 0 0.51u $&vdd_value 50u $&vdd_value ]
alter @vmon[pwl] = [ 0 3.3 20u 3.3 20.01u 2.7 24u 2.7 24.01u 3.3 50u 3.3 ]
alter @vrange[pwl] = [ 0 0 50u 0 ]
alter @vclk[pulse] = [ 0 $&vdd_value 1u 0.5n 0.5n 499.5n 1u ]
* steps capped at a 200th of the 1 us period, as in the slow-mode trip search
tran 1n 43u 0 5n
let fails = $fast_fails
let check_index = 15
while check_index lt 18
  let at_time = check_times[check_index]
  meas tran level_seen find v(reset_n) at=$&at_time
  set seen_text = "$&level_seen"
  let wanted = check_levels[check_index]
  let miss = (wanted gt 0.5 and $seen_text lt 0.9 * vrst_value) or (wanted lt 0.5 and $seen_text gt 0.1 * vrst_value)
  echo "slow mode at $&at_time s: reset_n $seen_text V, expected level $&wanted, miss $&miss"
  let fails = fails + miss
  let check_index = check_index + 1
end
echo "fails = $&fails"
.endc
