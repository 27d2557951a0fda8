* whole monitor with its reference, range pin and reset load, the debounce block in its digital form
.include ../circuits/bod_monitor.spice
.include debounce_digital.inc
.include monitor_bench.inc
