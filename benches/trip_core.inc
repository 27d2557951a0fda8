* divider and core with the bench sources of the trip search
xdivider vmon range18 0 vrst vref_in vtap vrefc vrst 0 bod_divider
xcore clk vtap vrefc brownout below reset_n vdd vrst 0 bod_core
xnext below_next below vdd 0 sg13g2_inv_1
xbrownout brownout vdd 0 sg13g2_tielo
cload reset_n 0 1p

* supplies and reference
vdd vdd 0 {vdd}
vrst vrst 0 {vrst}
vref vref 0 0.6
rref vref vref_in 1k

* range pin: tied to the rail or to ground
rrange_up vmon range18 {range18 ? 1k : 1g}
rrange_down range18 0 {range18 ? 1g : 1k}

* rail approaches each level from above
.param level={nominal} start={nominal + 0.15} t_step=50n
vmon vmon 0 pwl(0 {start} {t_step} {start} {t_step + 10n} {level})

* clock, 100 ohm source
.param period=100n
vclk clk_source 0 pulse(0 {vdd} {period} 0.5n 0.5n {period/2 - 0.5n} {period})
rclk clk_source clk 100

.csparam half_vdd={vdd/2}

