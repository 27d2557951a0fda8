* whole monitor with its reference, range pin and reset load; the debounce block's inner cells run
* as XSPICE digital gates, and its cells on clk, below and brownout stay transistors (design notes,
* "Debounce logic as digital gates")
.include ../circuits/bod_monitor.spice
.include debounce_digital.inc
.include monitor_bench.inc
