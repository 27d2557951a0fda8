assertion count on a reset_n that is still low when the window opens, then falls once more
vreset reset_n 0 pwl(0 3.3 2.5u 3.3 2.51u 0 3.5u 0 3.51u 3.3 5u 3.3 5.01u 0 5.5u 0 5.51u 3.3)
rload reset_n 0 1meg
.csparam half_vrst=1.65
.csparam window_start=3u
.csparam window_end=8u
.tran 5n 10u
.control
run
.endc
.include ../../../benches/count_assertions.inc
.control
if window_covered
  echo "false_resets = $&assertions"
end
.endc
.include deck_end.inc
.end
