.include bod_core.spice
.subckt bod_monitor vmon range18 vref clk por_n reset_n vdd vss vrst
xdivider vmon range18 vref vtap vrefc vrst vss bod_divider
xcore clk vtap vrefc brownout below reset_n vdd vrst vss bod_core
xdebounce clk por_n below brownout vdd vss bod_debounce

* wire loads
xwire_below below vss cparasitic c=5f
xwire_brownout brownout vss cparasitic c=5f
xwire_clk clk vss cparasitic c=10f
.ends bod_monitor
