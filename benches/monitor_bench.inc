* monitor instance with its reference, range pin, clock and reset load
xmonitor vmon range18 hyst vref_in clk por_n reset_n vdd 0 vrst bod_monitor
vhyst hyst 0 0
cload reset_n 0 1p

vref vref 0 0.6
rref vref vref_in 1k

rrange_up vmon range18 {range18 ? 1k : 1g}
rrange_down range18 0 {range18 ? 1g : 1k}

.param period=100n
vclk clk_source 0 pulse(0 {vdd} {period} 0.5n 0.5n {period/2 - 0.5n} {period})
rclk clk_source clk 100

.csparam half_vdd={vdd/2}
.csparam half_vrst={vrst/2}
