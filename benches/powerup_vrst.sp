whole monitor with vrst rising over 1 us while vdd and the rail are up, before por_n rises
.param range18=0 period=100n
.include ../circuits/bod_monitor.spice
.include ../build/logic/bod_debounce.spice

* vrst rises from 0.5 us, after vdd and the rail have started and before por_n at 1.7 us
.csparam vrst_begin=0.5u
.include powerup_vrst.inc
.end
