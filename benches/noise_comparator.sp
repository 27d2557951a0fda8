noise of the comparator at its evaluation operating point, an estimate from .noise
* ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of
* the clocked comparator is estimated here from .noise at a static point of the evaluation.
* ngspice refuses .noise under KLU, so this deck goes back to the sparse solver.
.options sparse

* the 3.3 V tap's Thevenin resistance (19 units) and capacitance, as in the decision bench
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
xtap input vss cap_cmim w=10u l=10u
.ends tap_network

* comparator on the tap networks, which sets the time course of the evaluation
xcomparator clk inp inn set_n reset_n vdd 0 bod_comparator
xlatch set_n reset_n below below_n vdd 0 bod_srlatch
xnetwork_p inp_source inp 0 tap_network
xnetwork_n inn_source inn 0 tap_network

* comparator on stiff inputs, whose static points give its own noise and gain
xstiff clk stiff_p inn_source stiff_set_n stiff_reset_n vdd 0 bod_comparator
xstiff_latch stiff_set_n stiff_reset_n stiff_below stiff_below_n vdd 0 bod_srlatch
vstiff_sense stiff_p inp_source dc 0 ac 1

* the balance point: both sides are drawn alike, so the inputs are equal
.param difference=0
vinp inp_source 0 {0.6 + difference / 2}
vinn inn_source 0 {0.6 - difference / 2}
vdd vdd 0 {vdd}

* clk is high in the operating points; the transient sees its rising edge
vclk clk 0 dc {vdd} pwl(0 0 10n 0 10.5n {vdd})

* With clk high nothing but their own capacitance holds the precharged nodes up, so a plain
* operating point finds both at ground. Equal noiseless currents into fp and fn stand in for the
* discharge of that capacitance and hold both nodes at one level of the evaluation; the
* transient runs without them.
.param hold=0
iholdp vdd xcomparator.fp dc {hold} pwl(0 0 1 0)
iholdn vdd xcomparator.fn dc {hold} pwl(0 0 1 0)
istiffp vdd xstiff.fp dc {hold} pwl(0 0 1 0)
istiffn vdd xstiff.fn dc {hold} pwl(0 0 1 0)

* A noiseless 10 ohm across each pair of precharged nodes carries nothing at a balanced point. It
* turns the output into the differential current that charges the two nodes, which is what the
* evaluation integrates, and it keeps the unstable cross-coupled pair out of the small-signal gain.
.param short=10
rshort xcomparator.fp xcomparator.fn {short} noisy=0
rstiff_short xstiff.fp xstiff.fn {short} noisy=0

* 1 A into fp and out of fn, for the admittance of the pair with the short removed
idifference xstiff.fn xstiff.fp dc 0 ac 0

* fully on low-voltage switch like the tail, against a plain resistor
vswitch_drain switch_top 0 dc 0 ac 1
rswitch_drain switch_top switch_drain 1g noisy=0
xswitch switch_drain vdd 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
iprobe_switch 0 switch_drain dc 0 ac 0
vresistor resistor_top 0 dc 0 ac 1
rthermal resistor_top resistor 10k
iprobe_resistor 0 resistor dc 0 ac 0

* decision time at 2 mV overdrive, tt (decision bench)
.csparam evaluation_time=2.6n
.csparam spot_frequency=10meg
.csparam flicker_low=1k
.csparam conductance_frequency=100k
.csparam capacitance_frequency=10g
.csparam vdd_value={vdd}
.csparam short_value={short}

.control
set num_threads=1
set sqrnoise
setplot const

* levels of the two nodes from the start of their fall to where the balanced pair parts
let level_count = 17
let levels = vector(level_count)
let level_index = 0
while level_index lt level_count
  let levels[level_index] = (1.1 - 0.05 * level_index) * vdd_value / 1.2
  let level_index = level_index + 1
end

* time course of the balanced discharge of each copy, without hold currents
let network_times = vector(level_count)
let stiff_times = vector(level_count)
tran 0.005n 14n
let level_index = 0
while level_index lt level_count
  let level = levels[level_index]
  meas tran network_crossing when v(xcomparator.fp)=$&level fall=1 from=10n
  meas tran stiff_crossing when v(xstiff.fp)=$&level fall=1 from=10n
  let network_times[level_index] = network_crossing
  let stiff_times[level_index] = stiff_crossing
  let level_index = level_index + 1
end
setplot const
destroy all

let holds = vector(level_count)
let currents = vector(level_count)
let transconductances = vector(level_count)
let densities = vector(level_count)
let rates = vector(level_count)
let capacitances = vector(level_count)
let imbalance_worst = 0
let level_index = 0
while level_index lt level_count
  let level = levels[level_index]

  * hold current for the level, by bisection on the stiff copy
  let low = 0
  let high = 300u
  let step = 0
  while step lt 40
    let middle = (low + high) / 2
    alterparam hold = $&middle
    reset
    op
    let reached = v(xstiff.fp)
    set reached_text = "$&reached"
    destroy all
    if $reached_text lt level
      let low = middle
    else
      let high = middle
    end
    let step = step + 1
  end
  let hold_current = (low + high) / 2
  let holds[level_index] = hold_current
  alterparam hold = $&hold_current
  reset
  op
  let imbalance = abs(v(xstiff.fp) - v(xstiff.fn)) + abs(v(xcomparator.fp) - v(xcomparator.fn))
  set imbalance_text = "$&imbalance"
  destroy all
  setplot const
  if $imbalance_text gt imbalance_worst
    let imbalance_worst = $imbalance_text
  end

  * conductance and capacitance between the two nodes; a negative conductance regenerates
  alter rstiff_short = 1e15
  alter vstiff_sense acmag = 0
  alter idifference acmag = 1
  ac lin 1 $&conductance_frequency $&conductance_frequency
  let admittance = 1 / (v(xstiff.fp) - v(xstiff.fn))
  let conductance = mean(real(admittance))
  set conductance_text = "$&conductance"
  destroy all
  ac lin 1 $&capacitance_frequency $&capacitance_frequency
  let admittance = 1 / (v(xstiff.fp) - v(xstiff.fn))
  let capacitance = mean(imag(admittance)) / (2 * pi * capacitance_frequency)
  set capacitance_text = "$&capacitance"
  destroy all
  setplot const
  alter rstiff_short = $&short_value
  alter vstiff_sense acmag = 1
  alter idifference acmag = 0
  let rates[level_index] = -$conductance_text / $capacitance_text
  let capacitances[level_index] = $capacitance_text

  * differential noise current and transconductance at the spot frequency
  noise v(xstiff.fp, xstiff.fn) vstiff_sense lin 1 $&spot_frequency $&spot_frequency
  let output_density = mean(onoise_spectrum)
  let input_density = mean(inoise_spectrum)
  set output_text = "$&output_density"
  set input_text = "$&input_density"
  destroy all
  setplot const
  let currents[level_index] = $output_text / short_value ^ 2
  let transconductances[level_index] = sqrt($output_text / $input_text) / short_value
  let densities[level_index] = $input_text
  let level_index = level_index + 1
end

* Over the fall the differential charge on the two nodes gathers gm v dt of signal and a variance
* of S dt / 2 of noise, with S the single-sided density of the differential current, and what was
* gathered at time t then grows by the regeneration that follows, exp of the integral of -G/C.
* Each time course gives its own figure; the one on the tap networks is the estimate.
let course = 0
while course lt 2
  if course eq 0
    let times = network_times
  else
    let times = stiff_times
  end
  let growths = vector(level_count)
  let exponent = 0
  let level_index = level_count - 1
  while level_index ge 0
    let growths[level_index] = exp(exponent)
    if level_index gt 0
      let interval = times[level_index] - times[level_index - 1]
      let exponent = exponent + (rates[level_index] + rates[level_index - 1]) / 2 * interval
    end
    let level_index = level_index - 1
  end
  let signal = 0
  let variance = 0
  let plain_signal = 0
  let plain_variance = 0
  let level_index = 0
  while level_index lt level_count - 1
    let next = level_index + 1
    let interval = times[next] - times[level_index]
    let signal = signal + (growths[level_index] * transconductances[level_index] + growths[next] * transconductances[next]) / 2 * interval
    let variance = variance + (growths[level_index] ^ 2 * currents[level_index] + growths[next] ^ 2 * currents[next]) / 4 * interval
    let plain_signal = plain_signal + (transconductances[level_index] + transconductances[next]) / 2 * interval
    let plain_variance = plain_variance + (currents[level_index] + currents[next]) / 4 * interval
    let level_index = level_index + 1
  end
  let integrated_uv = sqrt(variance) / signal * 1e6
  let without_regeneration_uv = sqrt(plain_variance) / plain_signal * 1e6
  let fall_ns = (times[level_count - 1] - times[0]) * 1e9
  let total_growth = growths[0]
  if course eq 0
    * centre of the signal, where half of it has been gathered
    let gathered = 0
    let centre_index = 0
    let level_index = 0
    while level_index lt level_count - 1
      let next = level_index + 1
      let interval = times[next] - times[level_index]
      let gathered = gathered + (growths[level_index] * transconductances[level_index] + growths[next] * transconductances[next]) / 2 * interval
      if gathered lt signal / 2
        let centre_index = next
      end
      let level_index = level_index + 1
    end
    let level_index = 0
    while level_index lt level_count
      let level_v = levels[level_index]
      let time_ns = (times[level_index] - times[0]) * 1e9
      let gm_us = transconductances[level_index] * 1e6
      let current_pa = sqrt(currents[level_index]) * 1e12
      let density_nv = sqrt(densities[level_index]) * 1e9
      let conductance_us = -rates[level_index] * capacitances[level_index] * 1e6
      let capacitance_ff = capacitances[level_index] * 1e15
      let growth = growths[level_index]
      echo "level_v = $&level_v"
      echo "level_time_ns = $&time_ns"
      echo "gm_us = $&gm_us"
      echo "noise_current_pa = $&current_pa"
      echo "density_nv = $&density_nv"
      echo "conductance_us = $&conductance_us"
      echo "capacitance_ff = $&capacitance_ff"
      echo "growth_after = $&growth"
      let level_index = level_index + 1
    end
    let band_high = 1 / (4 * evaluation_time)
    let band_mhz = band_high / 1e6
    let centre_level = levels[centre_index]
    let centre_nv = sqrt(densities[centre_index]) * 1e9
    let band_uv = sqrt(densities[centre_index] * band_high) * 1e6
    let equivalent_band_mhz = (integrated_uv * 1e-6) ^ 2 / densities[centre_index] / 1e6
    let imbalance_uv = imbalance_worst * 1e6
    echo "imbalance_uv = $&imbalance_uv"
    echo "centre_level_v = $&centre_level"
    echo "centre_density_nv = $&centre_nv"
    echo "band_mhz = $&band_mhz"
    echo "band_uv = $&band_uv"
    echo "fall_ns = $&fall_ns"
    echo "total_growth = $&total_growth"
    echo "integrated_uv = $&integrated_uv"
    echo "without_regeneration_uv = $&without_regeneration_uv"
    echo "equivalent_band_mhz = $&equivalent_band_mhz"

    * Noise below the spot frequency, flicker mostly, moves the threshold slowly from one decision
    * to the next; it is taken at the centre level from 1 kHz, about a millisecond of decisions.
    let centre_hold = holds[centre_index]
    alterparam hold = $&centre_hold
    reset
    noise v(xstiff.fp, xstiff.fn) vstiff_sense dec 20 $&flicker_low $&spot_frequency 1000
    setplot noise2
    let slow_uv = sqrt(inoise_total) * 1e6
    set slow_text = "$&slow_uv"
    destroy all
    setplot const
    echo "slow_uv = $slow_text"
    let hold_ua = centre_hold * 1e6
    echo "centre_hold_ua = $&hold_ua"
  else
    echo "stiff_fall_ns = $&fall_ns"
    echo "stiff_total_growth = $&total_growth"
    echo "stiff_integrated_uv = $&integrated_uv"
  end
  let course = course + 1
end
* the tail-like switch
alterparam hold = 0
reset
alter vswitch_drain acmag = 0
alter vresistor acmag = 0
alter iprobe_switch acmag = 1
alter iprobe_resistor acmag = 1
ac lin 1 1meg 1meg
let switch_ohm = real(v(switch_drain))
let resistor_ohm = real(v(resistor))
set switch_text = "$&switch_ohm"
set resistor_text = "$&resistor_ohm"
destroy all
alter iprobe_switch acmag = 0
alter iprobe_resistor acmag = 0
alter vswitch_drain acmag = 1
alter vresistor acmag = 1
noise v(switch_drain) vswitch_drain lin 1 1meg 1meg
let switch_density = mean(onoise_spectrum)
set switch_density_text = "$&switch_density"
destroy all
noise v(resistor) vresistor lin 1 1meg 1meg
let resistor_density = mean(onoise_spectrum)
set resistor_density_text = "$&resistor_density"
destroy all
setplot const
let four_kt = $resistor_density_text / $resistor_text
let tail_switch_ratio = $switch_density_text / (four_kt * $switch_text)
echo "tail_switch_ohm = $switch_text"
echo "tail_switch_power_ratio = $&tail_switch_ratio"
.endc
.end
