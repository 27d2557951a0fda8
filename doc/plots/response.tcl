# reads build/records/response.txt and its waveforms build/records/response_waves.txt (make response-record), draws response.png
# usage: tclsh doc/plots/response.tcl RECORD WAVES OUTPUT_PNG
source [file join [file dirname [info script]] records.tcl]

if {[llength $argv] != 3} {
    fail "usage: response.tcl RECORD WAVES OUTPUT_PNG"
}
lassign $argv record_path waves_path output

set sections [record_sections $record_path]
if {![dict exists $sections response_waves]} {
    fail "$record_path has no figures of response_waves"
}
set figures [dict get $sections response_waves]
foreach name {trip_fast_v rail_high_v rail_low_v step_ns reset_ns} {
    set values [figure_values $figures $name]
    if {[llength $values] != 1} {
        fail "$record_path gives $name [llength $values] times, not once"
    }
    set $name [lindex $values 0]
}

# columns by name
set lines [split [string trim [read_text $waves_path]] \n]
set header [regexp -all -inline {\S+} [lindex $lines 0]]
set wanted {time v(vmon) v(xmonitor.vtap) v(xmonitor.vrefc) v(xmonitor.below) v(xmonitor.brownout) v(reset_n)}
set columns {}
foreach name $wanted {
    set column [lsearch -exact $header $name]
    if {$column < 0} {
        fail "$waves_path has no column $name"
    }
    lappend columns $column
}
set rows {}
foreach line [lrange $lines 1 end] {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != [llength $header]} {
        fail "$waves_path has a row of [llength $fields] fields: $line"
    }
    set row {}
    foreach column $columns {
        lappend row [require_number [lindex $fields $column] "a value in $waves_path"]
    }
    lset row 0 [expr {[lindex $row 0] * 1e9 - $step_ns}]
    lappend rows $row
}
if {[llength $rows] < 100} {
    fail "$waves_path has [llength $rows] rows"
}

# four panels on one time axis, from the start of the rail edge
set script $plot_terminal
append script "set output '$output'\n"
append script [data_block waves $rows]
append script "set multiplot title sprintf('Reset after a rail step from %.3f V to %.3f V, 3.3 V range, fast mode, tt (reset after %.0f ns)', $rail_high_v, $rail_low_v, $reset_ns)\n"
append script "set lmargin at screen 0.1\nset rmargin at screen 0.8\nset xrange \[-200:600\]\nset grid xtics\n"
append script "set key at screen 0.99, graph 0.8 right\nset format x ''\nset ytics nomirror\n"
append script "set tmargin at screen 0.9\nset bmargin at screen 0.73\nset ylabel 'V'\nset ytics 0.05 format '%.2f'\nset yrange \[[expr {$rail_low_v - 0.03}]:[expr {$rail_high_v + 0.03}]\]\n"
append script "plot \$waves using 1:2 with lines linecolor rgb '#1f5fa0' title 'vmon', $trip_fast_v with lines dashtype 2 linecolor rgb 'gray40' title 'trip'\n"
append script "set tmargin at screen 0.71\nset bmargin at screen 0.54\nset ylabel 'V'\nset ytics 0.2 format '%.1f'\nset autoscale y\n"
append script "plot \$waves using 1:3 with lines linecolor rgb '#1f5fa0' title 'vtap', \$waves using 1:4 with lines linecolor rgb '#c03020' title 'vrefc'\n"
append script "set tmargin at screen 0.52\nset bmargin at screen 0.35\nset ylabel 'mV'\nset ytics 10 format '%.0f'\nset yrange \[-25:25\]\n"
append script "plot \$waves using 1:((\$3 - \$4) * 1000) with lines linecolor rgb '#1f5fa0' title 'vtap - vrefc', 0 with lines dashtype 2 linecolor rgb 'gray40' notitle\n"
append script "set tmargin at screen 0.33\nset bmargin at screen 0.16\nset ylabel 'V'\nset yrange \[-0.4:3.8\]\nset ytics 1.2 format '%.1f'\n"
append script "set format x '%g'\nset xlabel 'time from the start of the rail edge (ns)'\n"
append script "plot \$waves using 1:5 with lines linecolor rgb '#1f5fa0' title 'below', \$waves using 1:6 with lines dashtype 2 linecolor rgb '#2a8a3a' title 'brownout', \$waves using 1:7 with lines linecolor rgb '#c03020' title 'reset_n'\n"
append script "unset multiplot\n"
run_gnuplot $script $output
puts "wrote $output"
