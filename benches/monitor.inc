* whole monitor with its reference, range pin and reset load
.include ../circuits/bod_monitor.spice
.include ../build/logic/bod_debounce.spice
.include monitor_bench.inc
