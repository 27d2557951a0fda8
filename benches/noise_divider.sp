noise of the divider at its tap against 4kT times the tap's own resistance, both ranges at their trips
* KLU gives wrong .noise results, so this deck goes back to the sparse solver
.options sparse

* each range on its own divider, rail at the trip
xdivider33 vmon33 range33 0 vrst vref vtap33 vrefc33 vrst 0 bod_divider
xdivider18 vmon18 range18 0 vrst vref vtap18 vrefc18 vrst 0 bod_divider
vmon33 vmon33 0 dc 2.90 ac 1
vmon18 vmon18 0 dc 1.62 ac 1
rrange33 range33 0 1k noisy=0
rrange18 vmon18 range18 1k noisy=0
vref vref 0 0.6
vrst vrst 0 {vrst}

* stand-ins for the comparator gates, as the divider's own spare-tap load
xgate33 vtap33 0 cap_cmim w=11.20u l=11.20u
xgateref33 vrefc33 0 cap_cmim w=11.20u l=11.20u
xgate18 vtap18 0 cap_cmim w=11.20u l=11.20u
xgateref18 vrefc18 0 cap_cmim w=11.20u l=11.20u

* plain resistor, whose noise density over its value gives 4kT at the corner's temperature
vresistor resistor_top 0 dc 0 ac 1
rthermal resistor_top resistor 100k

* one tap switch alone, fully on, against its own resistance
vswitch_drain switch_top 0 dc 0 ac 1
rswitch_drain switch_top switch_drain 1g noisy=0
xswitch switch_drain vrst 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* 1 A probes for the impedance, off in the noise runs
iprobe33 0 vtap33 dc 0 ac 0
iprobe18 0 vtap18 dc 0 ac 0
iprobe_resistor 0 resistor dc 0 ac 0
iprobe_switch 0 switch_drain dc 0 ac 0

.csparam probe_frequency=100k
.csparam band_low=1k
.csparam band_high=96meg

.control
set num_threads=1
setplot const

* impedance at the probe frequency, the noise inputs off
alter vmon33 acmag = 0
alter vmon18 acmag = 0
alter vresistor acmag = 0
alter vswitch_drain acmag = 0
alter iprobe33 acmag = 1
alter iprobe18 acmag = 1
alter iprobe_resistor acmag = 1
alter iprobe_switch acmag = 1
ac lin 1 $&probe_frequency $&probe_frequency
let resistance33 = real(v(vtap33))
let resistance18 = real(v(vtap18))
let resistance_plain = real(v(resistor))
let resistance_switch = real(v(switch_drain))
set resistance33_text = "$&resistance33"
set resistance18_text = "$&resistance18"
set resistance_plain_text = "$&resistance_plain"
set resistance_switch_text = "$&resistance_switch"
setplot const
destroy all
alter iprobe33 acmag = 0
alter iprobe18 acmag = 0
alter iprobe_resistor acmag = 0
alter iprobe_switch acmag = 0
alter vmon33 acmag = 1
alter vmon18 acmag = 1
alter vresistor acmag = 1
alter vswitch_drain acmag = 1

* noise densities at the probe frequency
set sqrnoise
noise v(resistor) vresistor lin 1 $&probe_frequency $&probe_frequency
let density_plain = mean(onoise_spectrum)
set density_plain_text = "$&density_plain"
destroy all
noise v(switch_drain) vswitch_drain lin 1 $&probe_frequency $&probe_frequency
let density_switch = mean(onoise_spectrum)
set density_switch_text = "$&density_switch"
destroy all
noise v(vtap33) vmon33 lin 1 $&probe_frequency $&probe_frequency
let density33 = mean(onoise_spectrum)
set density33_text = "$&density33"
destroy all
noise v(vtap18) vmon18 lin 1 $&probe_frequency $&probe_frequency
let density18 = mean(onoise_spectrum)
set density18_text = "$&density18"
destroy all

* tap less reference over the comparator's band
noise v(vtap33, vrefc33) vmon33 dec 20 $&band_low $&band_high 1000
setplot noise2
let tap33_uv = sqrt(onoise_total) * 1e6
set tap33_text = "$&tap33_uv"
destroy all
noise v(vtap18, vrefc18) vmon18 dec 20 $&band_low $&band_high 1000
setplot noise2
let tap18_uv = sqrt(onoise_total) * 1e6
set tap18_text = "$&tap18_uv"
destroy all
unset sqrnoise

setplot const
let four_kt = $density_plain_text / $resistance_plain_text
let four_kt_ideal = 4 * 1.380649e-23 * 300.15
let resistance33_kohm = $resistance33_text / 1000
let resistance18_kohm = $resistance18_text / 1000
let switch_kohm = $resistance_switch_text / 1000
let density33_nv = sqrt($density33_text) * 1e9
let density18_nv = sqrt($density18_text) * 1e9
let expected33_nv = sqrt(four_kt * $resistance33_text) * 1e9
let expected18_nv = sqrt(four_kt * $resistance18_text) * 1e9
let ratio33 = $density33_text / (four_kt * $resistance33_text)
let ratio18 = $density18_text / (four_kt * $resistance18_text)
let ratio_switch = $density_switch_text / (four_kt * $resistance_switch_text)
let four_kt_zepto = four_kt * 1e21
let ideal_ratio = four_kt / four_kt_ideal
echo "four_kt_zj = $&four_kt_zepto"
echo "four_kt_over_300k = $&ideal_ratio"
echo "thevenin33_kohm = $&resistance33_kohm"
echo "thevenin18_kohm = $&resistance18_kohm"
echo "density33_nv = $&density33_nv"
echo "expected33_nv = $&expected33_nv"
echo "density18_nv = $&density18_nv"
echo "expected18_nv = $&expected18_nv"
echo "power_ratio33 = $&ratio33"
echo "power_ratio18 = $&ratio18"
echo "switch_kohm = $&switch_kohm"
echo "switch_power_ratio = $&ratio_switch"
echo "tap33_uv = $tap33_text"
echo "tap18_uv = $tap18_text"
.endc
.end
