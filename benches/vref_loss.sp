vref detector, por gate, debounce and core with vref low or lost
.include ../circuits/bod_vrst_detector.spice
.include ../circuits/bod_vref_detector.spice
.include ../circuits/bod_core.spice
.include debounce_digital.inc

* The divider is left out. Its replica carries no current, so vrefc follows vref, and the rail is
* represented by its tap, set by each case. vref reaches the detector and the comparator through
* 1 kohm each, since the replica keeps the comparator's kickback off the vref pin.
vtapsource tap_source 0 0.683
rtap tap_source vtap 1k
vrefsource ref_source 0 pwl(0 0.6 1 0.6)
rref ref_source vref 1k
rrefc ref_source vrefc 1k

vdd vdd 0 {vdd}
vrst vrst 0 {vrst}
vpor por_source 0 pwl(0 0 0.5u 0 0.51u {vdd})
rpor por_source por_n 100

vclk clk_source 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
rclk clk_source clk_in 100
xclock clk clk_in vdd 0 sg13g2_buf_4

xcore clk vtap vrefc brownout below reset_n vdd vrst 0 bod_core
xdebounce clk por_gated below brownout vdd 0 bod_debounce
xvrst vrst vrst_ok vdd 0 bod_vrst_detector
xvref vref vref_ok vdd 0 bod_vref_detector
xporgate por_gated por_n vrst_ok vref_ok vdd 0 sg13g2_and3_1
cload reset_n 0 1p

* wire loads, as in bod_monitor
xwire_below below 0 cparasitic c=5f
xwire_brownout brownout 0 cparasitic c=5f
xwire_clk clk 0 cparasitic c=10f
xwire_por por_gated 0 cparasitic c=2f

.csparam vdd_value={vdd}
.csparam vrst_value={vrst}
.include vref_loss.inc
.end
