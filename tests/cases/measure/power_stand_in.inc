* ideal stand-in and bench for the power measurement cases; each case sets the parameters
vdd vdd 0 1.2
vmon vmon 0 3.3
vrst vrst 0 3.3
rdd vdd 0 120k
rmon vmon 0 1meg
rrst vrst 0 10meg
vreset reset_n 0 {reset_level}
vclk clk 0 pulse(0 {clock_high} 0.3u 10n 10n {clock_period/2 - 10n} {clock_period})
rclk clk 0 1meg
.csparam vdd_value=1.2
.csparam vrst_value=3.3
.csparam rail_value=3.3
.csparam half_vrst=1.65
.csparam half_vdd=0.6
.csparam window_start=20u
.csparam window_end=30u
.csparam stop_time={stop_time}
.control
tran 100n $&stop_time
.endc
.include ../../../benches/power_measure.inc
