.include bod_core.spice
.subckt bod_monitor vmon range18 hyst vref clk por_n reset_n vdd vss vrst
xdivider vmon range18 hyst reset_n vref vtap vrefc vrst vss bod_divider
xcore clk vtap vrefc brownout below reset_n vdd vrst vss bod_core
xdebounce clk por_gated below brownout vdd vss bod_debounce

* The tap switches take their gate drive from vrst, so with vrst absent the comparator reads two
* floating nodes. The debounce is held in reset until vrst can drive them.
xvrst vrst vrst_ok vdd vss bod_vrst_detector

* With vref low every decision reads above, so the debounce is also held in reset while vref is
* absent or far low.
xvref vref vref_ok vdd vss bod_vref_detector
xporgate por_gated por_n vrst_ok vref_ok vdd vss sg13g2_and3_1

* wire loads
xwire_below below vss cparasitic c=5f
xwire_brownout brownout vss cparasitic c=5f
xwire_clk clk vss cparasitic c=10f
xwire_por por_gated vss cparasitic c=2f
.ends bod_monitor
