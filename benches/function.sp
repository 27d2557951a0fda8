whole monitor through power-up, dips, collapses, a range change and loss of the core supply
.param range18=0 period=100n
.include ../circuits/bod_monitor.spice
.include ../build/logic/bod_debounce.spice
.include function.inc
.end
