* bod_core alone, inputs through the tap network, threshold search and both signs
.param tap_width=10u tap_length=10u

* the 3.3 V tap's Thevenin resistance (19 units) and capacitance, built up by halves
.subckt unit_two a b vss
xfirst a m vss rhigh w=2.7u l=13.2u
xsecond m b vss rhigh w=2.7u l=13.2u
.ends unit_two
.subckt unit_four a b vss
xfirst a m vss unit_two
xsecond m b vss unit_two
.ends unit_four
.subckt unit_eight a b vss
xfirst a m vss unit_four
xsecond m b vss unit_four
.ends unit_eight
.subckt tap_network source input vss
xsixteen source m16 vss unit_eight
xsixteen_upper m16 m8 vss unit_eight
xtwo m8 m2 vss unit_two
xone m2 input vss rhigh w=2.7u l=13.2u
xtap input vss cap_cmim w={tap_width} l={tap_length}
.ends tap_network

xcore clk inp inn brownout below reset_n vdd vrst 0 bod_core
xnext below_next below vdd 0 sg13g2_inv_1
xbrownout brownout vdd 0 sg13g2_tielo
cload reset_n 0 1p

vdd vdd 0 {vdd}
vrst vrst 0 {vrst}

* inputs about 0.6 V, the difference steps at 400 ns from its first value to its second
.param first=0 second=0
vinp inp_source 0 pwl(0 {0.6 + first / 2} 400n {0.6 + first / 2} 410n {0.6 + second / 2})
vinn inn_source 0 pwl(0 {0.6 - first / 2} 400n {0.6 - first / 2} 410n {0.6 - second / 2})
xnetwork_p inp_source inp 0 tap_network
xnetwork_n inn_source inn 0 tap_network

* two cycles latch the first input, then the clock rests while the second settles: 0.6 us after
* a 12 mV step the difference lay within 1.8 uV (tt) and 3.1 uV (slow) of its value 1.6 us after
* it, and the clock edge comes 0.8 us after the step
vclk clk_source 0 pwl(0 0 100n 0 100.5n {vdd} 150n {vdd} 150.5n 0 200n 0 200.5n {vdd} 250n {vdd} 250.5n 0 1.2u 0 1.2005u {vdd} 1.25u {vdd} 1.2505u 0)
rclk clk_source clk 100

.csparam half_vdd={vdd/2}

.control
set num_threads=1
save v(below) v(clk)
setplot const

* threshold: the difference at which the decision at 1.2 us turns from below to above
let low = -0.02
let high = 0.02
let stopped = 0
let probe_count = 0
* nine halvings of the 40 mV span leave 0.08 mV
while probe_count lt 9 and stopped eq 0
  let level = (low + high) / 2
  alterparam first = $&level
  alterparam second = $&level
  reset
  tran 0.1n 1.3u
  * a transient that stopped ends the search, and no figure of the bench is printed
  let finished = time[length(time) - 1] ge 1.3u * 0.9999
  set finished_text = "$&finished"
  set decision_text = "0"
  if $finished_text gt 0.5
    meas tran decision find v(below) at=1.28u
    set decision_text = "$&decision"
  end
  setplot const
  destroy all
  if $finished_text lt 0.5
    let stopped = stopped + 1
  end
  if $decision_text gt half_vdd
    let low = level
  else
    let high = level
  end
  let probe_count = probe_count + 1
end
let threshold = (low + high) / 2
let threshold_mv = threshold * 1000
if stopped eq 0
  echo "threshold_mv = $&threshold_mv"
end

* each sign starts from the opposite latched state
let signs = vector(2)
let signs[0] = 1
let signs[1] = -1
let sign_index = 0
while sign_index lt 2 and stopped eq 0
  let sign = signs[sign_index]
  let opposite = threshold - sign * 0.01
  let target = threshold + sign * 0.002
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
  let overdrive_mv = sign * 2
  echo "overdrive_mv = $&overdrive_mv"
  if stopped eq 0 and $valid_text gt 0.5 and $valid_end_text gt 0.5
    echo "time_ns = $time_text"
  end
  let sign_index = sign_index + 1
end
.endc
