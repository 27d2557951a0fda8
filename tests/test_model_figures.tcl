# known answers for the model bench's reading and combining of figures
source [file join [file dirname [file normalize [info script]]] .. benches model_figures.tcl]

set passed 0
set failed 0

proc expect {name expected script} {
    global passed failed
    if {[catch {uplevel 1 $script} result]} {
        set result "error: $result"
    }
    if {$result eq $expected || ([string is double -strict $expected] && [string is double -strict $result]
            && abs($result - $expected) <= 1e-9 * max(1.0, abs($expected)))} {
        incr passed
        puts "pass  $name = $result"
    } else {
        incr failed
        puts "FAIL  $name = $result (expected $expected)"
    }
}

proc expect_error {name script} {
    global passed failed
    if {[catch {uplevel 1 $script} result]} {
        incr passed
        puts "pass  $name fails: $result"
    } else {
        incr failed
        puts "FAIL  $name gave $result, where it must fail"
    }
}

# echoed figures, with ngspice's own measure lines among them
set log {ratio33 = 0.206887
tap_cross           =  1.003791e-06
tap_lag33_ns = -9.863
reference_error_mv = -0.0108
ratio18 = 0.370675
reference_error_mv = 0.0143
release_ratio33 = 0.202535
release_ratio18 = 0.361988
time_ns = 2.61
time_ns = 3.70}
set figures [figures_of_text $log known]
expect "ratio33" 0.206887 {one_figure $figures ratio33 known}
expect "ratio18" 0.370675 {one_figure $figures ratio18 known}
expect "release_ratio33" 0.202535 {one_figure $figures release_ratio33 known}
expect "release_ratio18" 0.361988 {one_figure $figures release_ratio18 known}
expect "both reference errors, in order" {-0.0108 0.0143} {all_figures $figures reference_error_mv 2 known}
expect "measure lines are not figures" 0 {dict exists $figures tap_cross}
expect_error "a figure printed twice taken as one" {one_figure $figures time_ns known}
expect_error "a missing figure" {one_figure $figures offset_mv known}
expect_error "a figure printed too few times" {all_figures $figures time_ns 3 known}
expect_error "a garbled figure" {figures_of_text "ratio33 = 0.2o6" garbled}
expect_error "a missing release ratio" {
    one_figure [figures_of_text "ratio33 = 0.206845\nratio18 = 0.370607" known] release_ratio33 known
}
expect_error "a garbled release ratio" {figures_of_text "release_ratio18 = 0.36l988" garbled}
expect_error "a release ratio printed twice" {
    one_figure [figures_of_text "release_ratio33 = 0.2025\nrelease_ratio33 = 0.2026" twice] release_ratio33 twice
}
expect_error "an empty figure" {figures_of_text "later_ns = " empty}
expect_error "a missing log" {figures_of_log /nonexistent/model.log}

# worst decision time, in both orders
expect "larger second" 3.7 {largest {2.61 3.7}}
expect "larger first" 3.7 {largest {3.7 2.61}}
expect "negative values" -1.5 {largest {-2 -1.5}}
expect_error "nothing to pick" {largest {}}

# model minus transistors, so a model that trips high is positive
expect "model above" 1.5 {difference_mv 2.9015 2.9000}
expect "model below" -2.0 {difference_mv 1.6180 1.6200}

# the model's hysteresis, release level minus falling trip
expect "hysteresis, 3.3 V range" 61.9 {difference_mv 2.9608 2.8989}
expect "hysteresis, 1.8 V range" 38.6 {difference_mv 1.6566 1.6180}

# tap lag as the model's time constant
expect "a lag" 12.5 {lag_to_time_constant 12.5}
expect "a lead is no lag" 0.0 {lag_to_time_constant -9.863}
expect_error "a garbled lag" {lag_to_time_constant abc}

# simulator logs that void a run
set directory [file join [pwd] build model_figures_tests]
file mkdir $directory
proc log_file {name text} {
    global directory
    set path [file join $directory $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}
expect "a clean log" "" {check_log [log_file clean.log "ratio33 = 0.2\nerror_mv = -2.2\nNote: Simulation executed from .control section"]}
expect_error "an error on a line" {check_log [log_file line.log "Error on line 73 or its substitute:"]}
expect_error "a failed measure" {check_log [log_file measure.log "Error: measure  cross_point  when(WHEN) : out of interval\n meas tran cross_point when v(a)=2 rise=1 failed!"]}
expect_error "a stopped transient" {check_log [log_file stopped.log "doAnalyses: TRAN:  Timestep too small; time = 1.2e-06"]}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
