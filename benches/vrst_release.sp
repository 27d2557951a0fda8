vrst detector, por gate, debounce and core with vrst held 30 mV either side of the detector trip
.include ../circuits/bod_vrst_detector.spice
.include ../circuits/bod_vref_detector.spice
.include ../circuits/bod_core.spice
.include debounce_digital.inc

* The rail is represented by its tap at 3.3 V (ratio 0.2069) against the reference, both through
* 1 kohm, so the comparator decides above at every clock.
vtap tap_source 0 0.683
rtap tap_source vtap 1k
vref ref_source 0 0.6
rref ref_source vrefc 1k

vdd vdd 0 {vdd}
vrstsource rst_source 0 {vrst}
rrst rst_source vrst 10
vpor por_source 0 pwl(0 0 0.5u 0 0.51u {vdd})
rpor por_source por_n 100

vclk clk_source 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
rclk clk_source clk_in 100
xclock clk clk_in vdd 0 sg13g2_buf_4

xcore clk vtap vrefc brownout below reset_n vdd vrst 0 bod_core
xdebounce clk por_gated below brownout vdd 0 bod_debounce
xdetector vrst vrst_ok vdd 0 bod_vrst_detector
xvref vrefc vref_ok vdd 0 bod_vref_detector
xporgate por_gated por_n vrst_ok vref_ok vdd 0 sg13g2_and3_1
cload reset_n 0 1p

* wire loads, as in bod_monitor
xwire_below below 0 cparasitic c=5f
xwire_brownout brownout 0 cparasitic c=5f
xwire_clk clk 0 cparasitic c=10f
xwire_por por_gated 0 cparasitic c=2f

* tap switch at 0.6 V with its gate on vrst, as in the detector's own bench
vswitchtap switch_source 0 0.605
vswitched switched 0 0.6
xswitch switch_source vrst switched 0 sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.csparam vdd_value={vdd}
.param stop=3.5u
.csparam stop_time={stop}
.include vrst_release.inc
.end
