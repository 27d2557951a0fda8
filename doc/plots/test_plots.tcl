# runs each plot script on small made-up records, good and broken; a broken one must fail
# usage: tclsh doc/plots/test_plots.tcl [WORK_FOLDER], by default build/plot_tests
set here [file dirname [file normalize [info script]]]
set work [file normalize [expr {[llength $argv] ? [lindex $argv 0] : "build/plot_tests"}]]
file delete -force $work
file mkdir $work

proc write {name text} {
    set path [file join $::work $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set passed 0
set failed 0
proc expect {outcome title script args} {
    set status [catch {exec tclsh [file join $::here $script] {*}$args 2>@1} message]
    set ok [expr {$outcome eq "pass" ? $status == 0 : $status != 0}]
    if {$ok} {
        incr ::passed
    } else {
        incr ::failed
        puts "MISS $title: expected to $outcome, printed: $message"
    }
}

# power record, two benches of three points
set power_good "figures of power_curve33:\n"
foreach {rail released total} {2.8 0 10.9 3.0 1 12.4 3.3 1 14.8} {
    append power_good "rail_v = $rail\nreleased = $released\nvdd_uw = 0.7\nvmon_uw = [expr {$total - 1.1}]\nvrst_uw = 0.4\ntotal_uw = $total\n"
}
append power_good "figures of power_curve18:\n"
foreach {rail released total} {1.5 0 3.9 1.7 1 4.8 2.0 1 6.2} {
    append power_good "rail_v = $rail\nreleased = $released\nvdd_uw = 0.7\nvmon_uw = [expr {$total - 1.1}]\nvrst_uw = 0.4\ntotal_uw = $total\n"
}
set record [write power.txt "${power_good}exit status 0\n"]
expect pass "power record" power.tcl $record [file join $work power.png]
set record [write power_failed.txt "${power_good}exit status 1\n"]
expect fail "power record of a failed run" power.tcl $record [file join $work power_failed.png]
set record [write power_garbled.txt "[string map {{total_uw = 12.4} {total_uw = 12,4}} $power_good]exit status 0\n"]
expect fail "power record with a garbled value" power.tcl $record [file join $work power_garbled.png]
set record [write power_short.txt "[string map {{total_uw = 14.8} {}} $power_good]exit status 0\n"]
expect fail "power record missing a total" power.tcl $record [file join $work power_short.png]
expect fail "missing power record" power.tcl [file join $work absent.txt] [file join $work absent.png]

# decision record, both signs, in either order of magnitude
set decision_good "figures of decision_curve:\nthreshold_mv = 0.1\n"
foreach {overdrive time} {0.5 3.1 -0.5 3.2 5 2.2 -5 2.3 50 1.6 -50 1.7} {
    append decision_good "curve_overdrive_mv = $overdrive\ncurve_time_ns = $time\n"
}
set record [write decision.txt "${decision_good}exit status 0\n"]
expect pass "decision record" decision.tcl $record [file join $work decision.png]
set record [write decision_missed.txt "${decision_good}curve_overdrive_mv = 20\ncurve_missed = 1\nexit status 0\n"]
expect fail "decision record with a missed overdrive" decision.tcl $record [file join $work decision_missed.png]
set record [write decision_unpaired.txt "${decision_good}curve_overdrive_mv = 20\nexit status 0\n"]
expect fail "decision record with an overdrive and no time" decision.tcl $record [file join $work decision_unpaired.png]

# response record and waveforms
set response_record "figures of response_waves:\ntrip_fast_v = 2.9\nrail_high_v = 2.95\nrail_low_v = 2.85\nstep_ns = 2220\nreset_ns = 256\nexit status 0\n"
set waves " time v(vmon) v(xmonitor.vtap) v(xmonitor.vrefc) v(xmonitor.below) v(xmonitor.brownout) v(reset_n)\n"
for {set step 0} {$step < 200} {incr step} {
    set time [expr {2.02e-6 + $step * 4e-9}]
    set rail [expr {$time < 2.22e-6 ? 2.95 : 2.85}]
    set low [expr {$time > 2.476e-6}]
    append waves " $time $rail [expr {$rail * 24 / 116.0}] 0.6 [expr {1.2 * $low}] [expr {1.2 * $low}] [expr {3.3 * (1 - $low)}]\n"
}
set record [write response.txt $response_record]
set wave_file [write response_waves.txt $waves]
expect pass "response record" response.tcl $record $wave_file [file join $work response.png]
set wave_file [write response_column.txt [string map {v(reset_n) v(reset)} $waves]]
expect fail "response waveforms without reset_n" response.tcl $record $wave_file [file join $work response_column.png]
set record [write response_twice.txt [string map {{reset_ns = 256} "reset_ns = 256\nreset_ns = 300"} $response_record]]
expect fail "response record with two reset times" response.tcl $record [file join $work response_waves.txt] [file join $work response_twice.png]

# values.csv of a run at tt with the logs of its samples beside it
set csv "row,where,value,unit,netlist\n"
append csv "trip_error_18,\"tt, 3sigma of 3 samples\",-12.0,mV,layout\n"
append csv "trip_error_18,\"tt, 3sigma of 3 samples\",9.0,mV,layout\n"
append csv "decision_time,tt,2.6,ns,layout\n"
set values [write run/spec/values.csv $csv]
foreach {sample error} {1 -4.0 2 2.5 3 -1.0} {
    write run/spec/trip18/tt_sample_$sample/run.log "trip_fast_v = 1.6\nerror_mv = $error\n"
}
expect pass "values.csv and three samples" trip_spread.tcl $values [file join $work trip.png]
file delete [file join $work run/spec/trip18/tt_sample_3/run.log]
expect fail "values.csv with a sample log missing" trip_spread.tcl $values [file join $work trip_missing.png]
write run/spec/trip18/tt_sample_3/run.log "trip_fast_v = 1.6\n"
expect fail "a sample log without error_mv" trip_spread.tcl $values [file join $work trip_bare.png]
set values [write garbled/spec/values.csv [string map {row,where row;where} $csv]]
expect fail "values.csv with another header" trip_spread.tcl $values [file join $work trip_header.png]
set values [write empty/spec/values.csv "row,where,value,unit,netlist\ndecision_time,tt,2.6,ns,layout\n"]
expect fail "values.csv without trip rows" trip_spread.tcl $values [file join $work trip_empty.png]

puts "plot tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
