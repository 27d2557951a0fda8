whole monitor through power-up, dips, collapses, a range change and loss of the core supply
.param range18=0 period=100n
.include ../circuits/bod_monitor.spice
* the debounce block's inner cells as digital gates, por_n low whenever vdd is below its corner
.include debounce_digital.inc
.include function.inc
.end
