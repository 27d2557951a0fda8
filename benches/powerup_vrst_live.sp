whole monitor with vrst rising over 1 us while vdd and the rail are up, after the core would have released reset
.param range18=0 period=100n
.include ../circuits/bod_monitor.spice
* the debounce block's inner cells as digital gates: vdd is at its corner from 1.2 us, and por_n
* holds the logic in reset until 1.7 us, long before vrst rises
.include debounce_digital.inc

* por_n rises at 1.7 us, sixteen decisions later the core would release at about 3.4 us, and vrst
* rises from 3.5 us
.csparam vrst_begin=3.5u
.include powerup_vrst.inc
.end
