* power-up, dips, collapses, a range change and loss of the core supply, then slow mode
xmonitor vmon range18 hyst vref_in clk por_n reset_n vdd 0 vrst bod_monitor
vhyst hyst 0 0
cload reset_n 0 1p

vref vref 0 0.6
rref vref vref_in 1k

* fast mode: vrst first, then the rail, then vdd and por_n
vrst vrst 0 pwl(0 0 0.5u {vrst})
vdd vdd 0 pwl(0 0 1.2u 0 1.7u {vdd} 25.2u {vdd} 26.2u 0)
vpor por_source 0 pwl(0 0 2.2u 0 2.21u {vdd} 25.2u {vdd} 25.21u 0)
rpor por_source por_n 100
vmon vmon 0 pwl(0 0 0.6u 0 1.1u 3.3 5.2u 3.3 5.21u 2.7 6.2u 2.7 6.21u 3.3 9.2u 3.3 9.21u 0 10.2u 0 10.3u 3.3 13.2u 3.3 13.3u 1.8 17.2u 1.8 17.21u 1.5 18.2u 1.5 18.21u 1.8 21.2u 1.8 21.21u 0 22.2u 0 22.3u 1.8 29.2u 1.8)
vrange range_source 0 pwl(0 0 14.2u 0 14.21u 1.8 17.2u 1.8 17.21u 1.5 18.2u 1.5 18.21u 1.8 21.2u 1.8 21.21u 0 22.2u 0 22.3u 1.8 29.2u 1.8)
rrange range_source range18 1k

* the clock buffer sits on vdd, so the clock goes when vdd goes
vclk clk_source 0 pulse(0 {vdd} 1.7u 0.5n 0.5n {period/2 - 0.5n} {period})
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
let check_times[0] = 0.58u
let check_times[1] = 2.1u
let check_times[2] = 4.7u
let check_levels[2] = 1
let check_times[3] = 5.8u
let check_times[4] = 8.7u
let check_levels[4] = 1
let check_times[5] = 9.6u
let check_times[6] = 12.7u
let check_levels[6] = 1
let check_times[7] = 13.8u
let check_times[8] = 16.7u
let check_levels[8] = 1
let check_times[9] = 17.8u
let check_times[10] = 20.7u
let check_levels[10] = 1
let check_times[11] = 21.6u
let check_times[12] = 24.7u
let check_levels[12] = 1
let check_times[13] = 27.2u
let check_times[14] = 29.1u
let check_times[15] = 17.5u
let check_levels[15] = 1
let check_times[16] = 20.9u
let check_times[17] = 38.8u
let check_levels[17] = 1

* steps capped at a 50th of the 100 ns period, as in the trip search
tran 1n 29.2u 0 2n
* a transient that stopped is measured no further, and each of its checks counts as a miss
let finished = time[length(time) - 1] ge 29.2u * 0.9999
set finished_text = "$&finished"
let fails = 0
let check_index = 0
while check_index lt 15
  let at_time = check_times[check_index]
  let wanted = check_levels[check_index]
  let miss = 1
  set seen_text = "none (the transient stopped)"
  if $finished_text gt 0.5
    meas tran level_seen find v(reset_n) at=$&at_time
    set seen_text = "$&level_seen"
    let miss = (wanted gt 0.5 and $seen_text lt 0.9 * vrst_value) or (wanted lt 0.5 and $seen_text gt 0.1 * vrst_value)
  end
  echo "fast mode at $&at_time s: reset_n $seen_text V, expected level $&wanted, miss $&miss"
  let fails = fails + miss
  let check_index = check_index + 1
end
set fast_fails = "$&fails"
setplot const
destroy all

* slow mode: supplies up, release, one dip and its recovery. The circuit is reloaded first, because
* XSPICE gates kept their state from the first transient and the debounce never released in the
* second
reset
alter @vrst[pwl] = [ 0 $&vrst_value 50u $&vrst_value ]
alter @vdd[pwl] = [ 0 $&vdd_value 50u $&vdd_value ]
alter @vpor[pwl] = [ 0 0 0.5u 0 0.51u $&vdd_value 50u $&vdd_value ]
alter @vmon[pwl] = [ 0 3.3 18u 3.3 18.01u 2.7 21u 2.7 21.01u 3.3 50u 3.3 ]
alter @vrange[pwl] = [ 0 0 50u 0 ]
alter @vclk[pulse] = [ 0 $&vdd_value 1u 0.5n 0.5n 499.5n 1u ]
* steps capped at a 200th of the 1 us period
tran 1n 39u 0 5n
let finished = time[length(time) - 1] ge 39u * 0.9999
set finished_text = "$&finished"
let fails = $fast_fails
let check_index = 15
while check_index lt 18
  let at_time = check_times[check_index]
  let wanted = check_levels[check_index]
  let miss = 1
  set seen_text = "none (the transient stopped)"
  if $finished_text gt 0.5
    meas tran level_seen find v(reset_n) at=$&at_time
    set seen_text = "$&level_seen"
    let miss = (wanted gt 0.5 and $seen_text lt 0.9 * vrst_value) or (wanted lt 0.5 and $seen_text gt 0.1 * vrst_value)
  end
  echo "slow mode at $&at_time s: reset_n $seen_text V, expected level $&wanted, miss $&miss"
  let fails = fails + miss
  let check_index = check_index + 1
end
echo "fails = $&fails"
.endc
