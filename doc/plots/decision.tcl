# reads build/records/decision_curve.txt (make decision-record), draws decision.png
# usage: tclsh doc/plots/decision.tcl RECORD OUTPUT_PNG
source [file join [file dirname [info script]] records.tcl]

if {[llength $argv] != 2} {
    fail "usage: decision.tcl RECORD OUTPUT_PNG"
}
lassign $argv record_path output
set sections [record_sections $record_path]
if {![dict exists $sections decision_curve]} {
    fail "$record_path has no figures of decision_curve"
}

# each overdrive is followed by its time, or by curve_missed
set above {}
set below {}
set overdrive ""
foreach {name value} [dict get $sections decision_curve] {
    switch -- $name {
        curve_overdrive_mv {
            if {$overdrive ne ""} {
                fail "$record_path gives no time for the overdrive $overdrive mV"
            }
            set overdrive $value
        }
        curve_time_ns - curve_missed {
            if {$overdrive eq ""} {
                fail "$record_path gives $name without an overdrive before it"
            }
            if {$name eq "curve_missed"} {
                fail "$record_path has no decision at the overdrive $overdrive mV"
            }
            if {$overdrive > 0} {
                lappend above [list $overdrive $value]
            } else {
                lappend below [list [expr {-$overdrive}] $value]
            }
            set overdrive ""
        }
    }
}
if {$overdrive ne ""} {
    fail "$record_path gives no time for the overdrive $overdrive mV"
}
if {[llength $above] < 2 || [llength $below] < 2} {
    fail "$record_path has [llength $above] positive and [llength $below] negative overdrives"
}
set threshold [figure_values [dict get $sections decision_curve] threshold_mv]
if {[llength $threshold] != 1} {
    fail "$record_path gives threshold_mv [llength $threshold] times, not once"
}

set script $plot_terminal
append script "set output '$output'\n"
append script [data_block above [lsort -real -index 0 $above]]
append script [data_block below [lsort -real -index 0 $below]]
append script "set title sprintf('Decision time against overdrive, core with the tap networks, fast mode, tt (threshold %.2f mV)', $threshold)\n"
append script "set logscale x\nset xlabel 'overdrive beyond the threshold (mV)'\nset ylabel 'rising clk to below at half vdd (ns)'\n"
append script "set grid\nset key bottom left\nset yrange \[0:*\]\nset xrange \[0.3:100\]\n"
append script "plot \$above using 1:2 with linespoints pointtype 7 linecolor rgb '#1f5fa0' title 'inp above inn (below falls)', \\\n"
append script "  \$below using 1:2 with linespoints pointtype 5 linecolor rgb '#c03020' title 'inp below inn (below rises)'\n"
run_gnuplot $script $output
puts "wrote $output"
