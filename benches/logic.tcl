# stand-in model parameters
# The count checks need only a tap that settles within a fast period, so these are the divider's
# drawn tap ratios (24/116 and 43/116, release taps 23.5/116 and 42/116), no offset and round
# delays, not figures measured at a corner.
set model_parameters {
    +bod_ratio33=0.2069
    +bod_ratio18=0.3707
    +bod_release_ratio33=0.2026
    +bod_release_ratio18=0.3621
    +bod_offset_mv=0
    +bod_decision_ns=5
    +bod_tap_tau_ns=40
    +bod_shifter_ns=3
    +bod_vdd_trip_v=0.9
    +bod_vrst_trip_v=1.7
    +bod_vref_level_v=0.45
}

set testbenches {
    bod_monitor_tb tb/bod_monitor_tb.sv
    bod_reset_tb   tb/bod_reset_tb.sv
}

set sources {model/bod_monitor_model.sv rtl/bod_debounce.sv}

# the one count printed under name, a whole number
proc count_of {text name} {
    set values [regexp -all -inline -line "^${name}\\s*=.*\$" $text]
    if {[llength $values] != 1} {
        error "expected one '$name =' line, found [llength $values]"
    }
    if {![regexp "^${name} = (0|\[1-9\]\[0-9\]*)\\s*\$" [lindex $values 0] -> count]} {
        error "unreadable line '[lindex $values 0]'"
    }
    return $count
}

proc failures_of {text} {
    if {[count_of $text checks] == 0} {
        error "no check was made"
    }
    return [count_of $text failures]
}

# a non-zero exit or a crash is an error; stderr goes to the log with stdout
proc run_logged {log args} {
    if {[catch {exec {*}$args > $log 2>@1} message options]} {
        set code [dict get $options -errorcode]
        error "[lindex $args 0] failed ($code), see $log"
    }
}

proc text_of {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc run_testbenches {work} {
    global testbenches sources model_parameters
    file mkdir $work
    set total 0
    foreach {name source} $testbenches {
        set image [file join $work $name.vvp]
        set log [file join $work $name.log]
        file delete -force $image $log
        run_logged [file join $work $name.compile.log] iverilog -g2012 -o $image $source {*}$sources
        run_logged $log vvp -n $image {*}$model_parameters
        set text [text_of $log]
        if {[catch {failures_of $text} failures]} {
            error "$name: $failures, see $log"
        }
        puts "$name: [count_of $text checks] checks, $failures failed"
        incr total $failures
    }
    return $total
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set work $env(SIGNOFF_DIR)
    } else {
        set work [file join build model_logic logic]
    }
    if {[catch {run_testbenches $work} total]} {
        puts stderr "logic: $total"
        exit 1
    }
    puts "failures = $total"
}
