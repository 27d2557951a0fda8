assertion count on a transient that stops before the window closes, which must print nothing
vreset reset_n 0 pwl(0 3.3 1u 3.3 1.01u 0 1.5u 0 1.51u 3.3 4u 3.3 4.01u 0 4.5u 0 4.51u 3.3 6u 3.3 6.01u 0 6.5u 0 6.51u 3.3 9u 3.3 9.01u 0 9.5u 0 9.51u 3.3)
rload reset_n 0 1meg
.csparam half_vrst=1.65
.csparam window_start=3u
.csparam window_end=8u
.tran 5n 6u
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
