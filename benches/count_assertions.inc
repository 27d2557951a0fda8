* counts falls of reset_n through half of vrst between window_start and window_end;
* a reset_n still low at window_start counts as one more; window_covered is 0 when the
* transient stopped before window_end, and the count must then not be printed
.control
let low_flag = v(reset_n) lt half_vrst
let sample_count = length(low_flag)
let later = low_flag[1,sample_count - 1]
let earlier = low_flag[0,sample_count - 2]
let later_time = time[1,sample_count - 1]
let in_window = (later_time gt window_start) and (later_time le window_end)
let falls = ((later - earlier) gt 0.5) and in_window
let first_in_window = ((later_time gt window_start) and (time[0,sample_count - 2] le window_start)) and (later gt 0.5)
let assertions = floor(mean(falls) * (sample_count - 1) + mean(first_in_window) * (sample_count - 1) + 0.5)
let window_covered = time[sample_count - 1] ge window_end * (1 - 1e-6)
.endc
