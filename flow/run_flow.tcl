set flow_dir [file dirname [file normalize [info script]]]

proc read_text {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc count_value {value what} {
    if {![string is digit -strict $value]} {
        error "$what reads '$value', which is no count"
    }
    return [scan $value %d]
}

# the last line that matches counts, since the antenna check reports once
# for every pass
proc last_count {text pattern what} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp $pattern $line -> value]} {
            set found $value
        }
    }
    if {$found eq ""} {
        error "no line gives $what"
    }
    return [count_value $found $what]
}

# the router's count after its last pass, which the end of routing must follow
proc routed_count {text} {
    set found {}
    set complete 0
    foreach line [split $text \n] {
        if {[regexp {\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$} $line -> value]} {
            set found $value
            set complete 0
        } elseif {[string match {\[INFO DRT-0198\] Complete detail routing.*} $line]} {
            set complete 1
        }
    }
    if {$found eq ""} {
        error "no line gives the routing violations"
    }
    if {!$complete} {
        error "detailed routing did not complete after its last count"
    }
    return [count_value $found "the routing violations"]
}

proc only_value {text pattern what} {
    set found [regexp -all -inline -line $pattern $text]
    if {[llength $found] != 2} {
        error "[expr {[llength $found] / 2}] lines give $what, where one should"
    }
    return [string trim [lindex $found 1]]
}

# {corner {max slack min slack}} from the flow's per-corner report
proc corner_slacks {text} {
    set slacks {}
    set corner ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^corner (\S+)$} $line -> corner]} {
            continue
        }
        if {$corner eq "" || ![regexp {^worst slack (max|min) (\S+)$} $line -> side value]} {
            error "unread line in the corner report: '$line'"
        }
        if {![string is double -strict $value]} {
            error "$corner $side slack reads '$value'"
        }
        # an unconstrained check reads 1e30
        if {abs($value) > 1e4} {
            error "$corner $side slack reads $value, so no path was timed"
        }
        if {[dict exists $slacks $corner $side]} {
            error "$corner $side slack is given twice"
        }
        dict set slacks $corner $side $value
    }
    foreach corner {slow fast} {
        foreach side {max min} {
            if {![dict exists $slacks $corner $side]} {
                error "no $side slack for the $corner corner"
            }
        }
    }
    if {[dict size $slacks] != 2} {
        error "the corner report names [dict keys $slacks], not slow and fast"
    }
    return $slacks
}

proc worst {slacks side} {
    set slow [dict get $slacks slow $side]
    set fast [dict get $slacks fast $side]
    if {$slow <= $fast} {
        return $slow
    }
    return $fast
}

# the figures as a list of names and values
proc flow_figures {route_log finish_report corner_report} {
    set route [read_text $route_log]
    set finish [read_text $finish_report]
    set slacks [corner_slacks [read_text $corner_report]]

    # routing and the final report
    set counts [list \
        route_drc_violations [routed_count $route] \
        antenna_violations [last_count $route {\[INFO ANT-0002\] Found (\S+) net violations} "the antenna violations"]]
    foreach {name label} {
        max_slew_violations "max slew violation count"
        max_fanout_violations "max fanout violation count"
        max_cap_violations "max cap violation count"
        setup_violations "setup violation count"
        hold_violations "hold violation count"
    } {
        lappend counts $name [count_value [only_value $finish "^$label (.*)$" "the $label"] "the $label"]
    }
    set violations 0
    foreach {name count} $counts {
        incr violations $count
    }

    # the flow's own worst setup slack of all corners, to two places, must agree
    set flow_worst [only_value $finish {^worst slack max (.*)$} "the flow's worst setup slack"]
    if {![string is double -strict $flow_worst]} {
        error "the flow's worst setup slack reads '$flow_worst'"
    }
    set setup [worst $slacks max]
    if {abs($setup - $flow_worst) > 0.006} {
        error "the corner report's worst setup slack $setup differs from the flow's $flow_worst"
    }

    return [list \
        violations $violations \
        setup_slack_ns $setup \
        hold_slack_ns [worst $slacks min] \
        setup_slack_slow_ns [dict get $slacks slow max] \
        setup_slack_fast_ns [dict get $slacks fast max] \
        hold_slack_slow_ns [dict get $slacks slow min] \
        hold_slack_fast_ns [dict get $slacks fast min] \
        {*}$counts]
}

proc run_flow {flow_dir work} {
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }

    # the flow's own folders only, so that no report of an earlier run is read
    foreach folder {logs objects reports results} {
        file delete -force [file join $work $folder]
    }
    file mkdir $work

    # yosys-abc hangs with a long TMPDIR
    set ::env(TMPDIR) /tmp

    set log [file join $work flow.log]
    set start [clock milliseconds]
    set status [catch {
        exec make -C $work -f [file join $::env(FLOW_HOME) Makefile] \
            DESIGN_CONFIG=[file join $flow_dir bod_debounce.mk] WORK_HOME=$work finish >& $log
    } message]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    if {$status} {
        catch {puts stderr [join [lrange [split [read_text $log] \n] end-30 end] \n]}
        error "the flow stopped after $seconds s (log $log)"
    }
    puts [format "flow finished in %.0f s" $seconds]
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    set project [file dirname $flow_dir]
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set work [file join $project build flow work]
    }
    set base ihp-sg13g2/bod_debounce/base
    if {[catch {
        run_flow $flow_dir $work
        set figures [flow_figures \
            [file join $work logs $base 5_2_route.log] \
            [file join $work reports $base 6_finish.rpt] \
            [file join $work reports $base 6_corner_slack.rpt]]
    } message]} {
        puts stderr "flow: $message"
        exit 1
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
}
