# figures of the model bench's simulations: reading, checking and combining

# every "name = number" line of a log, as name -> list of values
proc figures_of_text {text source} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([a-z_0-9]+) =(.*)$} [string trim $line] -> name value]} {
            set value [string trim $value]
            if {![string is double -strict $value]} {
                error "$source prints $name as '$value', not a number"
            }
            dict lappend figures $name $value
        }
    }
    return $figures
}

proc figures_of_log {path} {
    if {![file readable $path]} {
        error "no log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [figures_of_text $text $path]
}

# a figure that must be printed exactly once
proc one_figure {figures name source} {
    if {![dict exists $figures $name]} {
        error "$source printed no $name"
    }
    set values [dict get $figures $name]
    if {[llength $values] != 1} {
        error "$source printed $name [llength $values] times ($values)"
    }
    return [lindex $values 0]
}

# a figure printed once per case, count times
proc all_figures {figures name count source} {
    if {![dict exists $figures $name]} {
        error "$source printed no $name"
    }
    set values [dict get $figures $name]
    if {[llength $values] != $count} {
        error "$source printed $name [llength $values] times, not $count ($values)"
    }
    return $values
}

proc largest {values} {
    if {[llength $values] == 0} {
        error "no values to pick from"
    }
    set result [lindex $values 0]
    foreach value $values {
        if {$value > $result} {
            set result $value
        }
    }
    return $result
}

# model minus transistors, in mV
proc difference_mv {model transistors} {
    return [expr {($model - $transistors) * 1000.0}]
}

# a first-order lag can't lead, so a tap that leads its rail is taken as having none
proc lag_to_time_constant {lag_ns} {
    if {![string is double -strict $lag_ns]} {
        error "tap lag '$lag_ns' is not a number"
    }
    return [expr {$lag_ns > 0 ? $lag_ns : 0.0}]
}

# an error, a failed measure or a stopped transient voids a simulation; a failed measure keeps
# its old value, so its figure can't be trusted
proc check_log {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error( on|:)|failed!|timestep too small|simulation interrupted} $line]} {
            error "$path: $line"
        }
    }
}
