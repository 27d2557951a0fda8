# reads spec/values.csv of a sign-off run and the trip logs beside it (spec/trip33, spec/trip18), draws trip_spread.png
# usage: tclsh doc/plots/trip_spread.tcl VALUES_CSV OUTPUT_PNG
package require csv
source [file join [file dirname [info script]] records.tcl]

if {[llength $argv] != 2} {
    fail "usage: trip_spread.tcl VALUES_CSV OUTPUT_PNG"
}
lassign $argv values_path output

# the fast-mode trip rows of each range: bench, limit and title
set ranges {
    trip_error_33 trip33 75 "3.3 V range (trip 2.90 V)"
    trip_error_18 trip18 45 "1.8 V range (trip 1.62 V)"
}
set corners {tt slow fast}

# bounds of each row at each corner from values.csv
set lines [split [string trim [read_text $values_path]] \n]
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    fail "$values_path does not start with the header row,where,value,unit,netlist"
}
foreach line [lrange $lines 1 end] {
    set fields [csv::split $line]
    if {[llength $fields] != 5} {
        fail "$values_path has a line of [llength $fields] fields: $line"
    }
    lassign $fields row where value unit
    require_number $value "$row in $values_path"
    if {![dict exists $ranges $row]} {
        continue
    }
    if {![regexp {^(\w+), 3sigma of (\d+) samples$} $where -> corner count]} {
        fail "$values_path gives $row at '$where'"
    }
    if {$unit ne "mV"} {
        fail "$values_path gives $row in '$unit'"
    }
    dict lappend bounds $row,$corner $value
    set sample_count($row,$corner) $count
}
if {![info exists bounds]} {
    fail "$values_path holds no fast-mode trip row"
}

# every sample's error from its run log
set folder [file dirname $values_path]
set panels {}
foreach {row bench limit title} $ranges {
    set present 0
    set samples {}
    set marks {}
    foreach corner $corners {
        if {![dict exists $bounds $row,$corner]} {
            continue
        }
        set present 1
        set pair [dict get $bounds $row,$corner]
        if {[llength $pair] != 2} {
            fail "$values_path gives $row at $corner [llength $pair] times, not twice"
        }
        set position [expr {[lsearch $corners $corner] + 1}]
        lappend marks [list $position {*}[lsort -real $pair]]
        set logs [glob -nocomplain [file join $folder $bench ${corner}_sample_*/run.log]]
        if {[llength $logs] != $sample_count($row,$corner)} {
            fail "$row at $corner: [llength $logs] sample logs under [file join $folder $bench], not $sample_count($row,$corner)"
        }
        foreach log $logs {
            set found [regexp -all -inline -line {^error_mv = (\S+)\s*$} [read_text $log]]
            if {[llength $found] != 2} {
                fail "$log prints error_mv [expr {[llength $found] / 2}] times, not once"
            }
            set value [require_number [lindex $found 1] "error_mv in $log"]
            regexp {_sample_(\d+)} $log -> number
            set offset [expr {($number - 15.5) / 15.5 * 0.25}]
            lappend samples [list [expr {$position + $offset}] $value]
        }
    }
    if {$present} {
        lappend panels $row $bench $limit $title $samples $marks
    } else {
        puts "plot: $values_path has no $row, so its panel is left out"
    }
}

# one panel for each range
set panel_count [expr {[llength $panels] / 6}]
set script $plot_terminal
append script "set output '$output'\n"
append script "set multiplot layout 1,$panel_count title 'Trip error of every mismatch sample, fast mode'\n"
append script "set xtics ('tt' 1, 'slow' 2, 'fast' 3)\nset xrange \[0.4:3.6\]\n"
append script "set ylabel 'trip error at the rail (mV)'\nset grid ytics\nset key bottom center horizontal samplen 2\n"
set index 0
foreach {row bench limit title samples marks} $panels {
    append script [data_block samples$index $samples]
    append script [data_block marks$index $marks]
    append script "set title '$title'\nset yrange \[-[expr {$limit * 1.5}]:[expr {$limit * 1.5}]\]\n"
    append script "plot \$samples$index using 1:2 with points pointtype 7 pointsize 0.5 linecolor rgb '#1f5fa0' title 'sample', \\\n"
    append script "  \$marks$index using (\$1-0.175):2:(0.35):(0) with vectors nohead linecolor rgb '#c03020' linewidth 2 title 'mean ± 3 sigma', \\\n"
    append script "  \$marks$index using (\$1-0.175):3:(0.35):(0) with vectors nohead linecolor rgb '#c03020' linewidth 2 notitle, \\\n"
    append script "  $limit with lines dashtype 2 linecolor rgb 'black' title 'limit', \\\n"
    append script "  -$limit with lines dashtype 2 linecolor rgb 'black' notitle\n"
    incr index
}
append script "unset multiplot\n"
run_gnuplot $script $output
puts "wrote $output"
