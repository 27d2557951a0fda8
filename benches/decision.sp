decision time of the core with 2 mV beyond its own threshold, fast mode
.include decision.inc
.end
