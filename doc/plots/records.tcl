# readers of the records behind the datasheet's plots, and the gnuplot call that draws them

proc fail {message} {
    puts stderr "plot: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# figures printed as "name = number" in a record, in order, as a list of name value pairs;
# the record must end with exit status 0
proc record_figures {path} {
    set text [read_text $path]
    if {![regexp -line {^exit status 0$} $text]} {
        fail "$path does not end with exit status 0"
    }
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^([a-z_0-9]+) = (\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                fail "$path gives $name as '$value'"
            }
            lappend figures $name $value
        }
    }
    return $figures
}

# the same, split by the lines "figures of BENCH:" that the curve records put before each bench
proc record_sections {path} {
    set text [read_text $path]
    if {![regexp -line {^exit status 0$} $text]} {
        fail "$path does not end with exit status 0"
    }
    set sections [dict create]
    set section ""
    foreach line [split $text \n] {
        if {[regexp {^figures of ([a-z_0-9]+):$} $line -> section]} {
            dict set sections $section {}
        } elseif {[regexp {^([a-z_0-9]+) = (\S+)\s*$} $line -> name value]} {
            if {$section eq ""} {
                continue
            }
            if {![string is double -strict $value]} {
                fail "$path gives $name as '$value'"
            }
            dict lappend sections $section $name $value
        }
    }
    return $sections
}

# values of one figure in the order printed
proc figure_values {figures name} {
    set values {}
    foreach {key value} $figures {
        if {$key eq $name} {
            lappend values $value
        }
    }
    return $values
}

proc require_number {value where} {
    if {![string is double -strict $value]} {
        fail "$where is '$value', not a number"
    }
    return $value
}

# inline data block for gnuplot from a list of rows
proc data_block {name rows} {
    set text "\$$name << EOD\n"
    foreach row $rows {
        append text [join $row " "] \n
    }
    append text "EOD\n"
    return $text
}

proc run_gnuplot {script output} {
    file delete -force $output
    if {[catch {exec -ignorestderr gnuplot << $script} message]} {
        fail "gnuplot failed: $message"
    }
    if {![file exists $output] || [file size $output] == 0} {
        fail "gnuplot wrote no $output"
    }
}

set plot_terminal "set terminal pngcairo noenhanced size 800,500 font 'DejaVu Sans,10' linewidth 1.2\n"
