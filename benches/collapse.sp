reset within 400 ns of a deep or fast fall of the rail, both ranges
.param range18=0 period=100n
.include monitor_digital.inc
.include collapse.inc
.end
