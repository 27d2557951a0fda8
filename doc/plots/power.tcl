# reads build/records/power_curve.txt (make power-record), draws power.png
# usage: tclsh doc/plots/power.tcl RECORD OUTPUT_PNG
source [file join [file dirname [info script]] records.tcl]

if {[llength $argv] != 2} {
    fail "usage: power.tcl RECORD OUTPUT_PNG"
}
lassign $argv record_path output
set sections [record_sections $record_path]

# each point prints its rail, then released and the four powers
set names {rail_v released vdd_uw vmon_uw vrst_uw total_uw}
set script $plot_terminal
append script "set output '$output'\n"
set plots {}
foreach {bench title colour trip} {
    power_curve33 "3.3 V range" "#1f5fa0" 2.90
    power_curve18 "1.8 V range" "#c03020" 1.62
} {
    if {![dict exists $sections $bench]} {
        fail "$record_path has no figures of $bench"
    }
    set figures [dict get $sections $bench]
    set count [llength [figure_values $figures rail_v]]
    if {$count < 2} {
        fail "$record_path has $count points of $bench"
    }
    foreach name $names {
        set values($name) [figure_values $figures $name]
        if {[llength $values($name)] != $count} {
            fail "$record_path gives $name [llength $values($name)] times for $count rails of $bench"
        }
    }
    set released_rows {}
    set reset_rows {}
    for {set point 0} {$point < $count} {incr point} {
        set row {}
        foreach name {rail_v total_uw vmon_uw vdd_uw vrst_uw} {
            lappend row [lindex $values($name) $point]
        }
        if {[lindex $values(released) $point] > 0.5} {
            lappend released_rows $row
        } else {
            lappend reset_rows $row
        }
    }
    set all_rows [lsort -real -index 0 [concat $released_rows $reset_rows]]
    append script [data_block ${bench}_all $all_rows]
    append script [data_block ${bench}_reset [expr {[llength $reset_rows] ? $reset_rows : {{NaN NaN NaN NaN NaN}}}]]
    lappend plots "\$${bench}_all using 1:2 with linespoints pointtype 7 linecolor rgb '$colour' title '$title, total'"
    lappend plots "\$${bench}_all using 1:3 with linespoints pointtype 6 dashtype 2 linecolor rgb '$colour' title '$title, rail'"
    lappend plots "\$${bench}_all using 1:(\$4 + \$5) with linespoints pointtype 4 dashtype 3 linecolor rgb '$colour' title '$title, vdd and vrst'"
    lappend plots "\$${bench}_reset using 1:2 with points pointtype 2 pointsize 2 linecolor rgb 'black' notitle"
    lappend arrows "set arrow from $trip, graph 0 to $trip, graph 1 nohead dashtype 4 linecolor rgb '$colour'"
    lappend arrows "set label 'trip $trip V' at $trip, graph 0.04 offset 0.5, 0 textcolor rgb '$colour'"
}
append script "set title 'Power against the rail, slow mode (1 MHz), tt; crosses: reset asserted, below the trip'\n"
append script "set xlabel 'rail vmon (V)'\nset ylabel 'power (uW)'\nset grid\nset key at first 2.75, graph 0.98\n"
append script "set yrange \[0:*\]\nset xrange \[1.4:3.7\]\n"
append script [join $arrows \n]\n
append script "plot [join $plots ", \\\n  "]\n"
run_gnuplot $script $output
puts "wrote $output"
