# reads each case of tests/cases/flow as the flow script reads the flow's own
# reports (route.txt, finish.txt and corner_slack.txt stand for 5_2_route.log, 6_finish.rpt and
# 6_corner_slack.rpt), and compares the figures or the failure with the case's expected.txt
set project [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $project flow run_flow.tcl]

set failed 0
set cases [lsort [glob -nocomplain -type d [file join $project tests cases flow *]]]
if {![llength $cases]} {
    puts "no cases in tests/cases/flow"
    exit 1
}

foreach folder $cases {
    set case [file tail $folder]
    set expected [string trim [read_text [file join $folder expected.txt]]]
    set status [catch {
        flow_figures [file join $folder route.txt] [file join $folder finish.txt] \
            [file join $folder corner_slack.txt]
    } result]

    if {[regexp {^fails: (.*)$} $expected -> reason]} {
        if {!$status} {
            set verdict "FAIL (read $result)"
        } elseif {[string first $reason $result] < 0} {
            set verdict "FAIL (failed with '$result')"
        } else {
            set verdict ok
        }
    } elseif {$status} {
        set verdict "FAIL ($result)"
    } else {
        set verdict ok
        set lines [split $expected \n]
        foreach line $lines {
            if {![regexp {^(\S+) = (\S+)$} [string trim $line] -> name value]} {
                error "$case: unread line '$line' in expected.txt"
            }
            if {![dict exists $result $name]} {
                set verdict "FAIL ($name not given)"
            } elseif {[dict get $result $name] ne $value} {
                set verdict "FAIL ($name = [dict get $result $name], expected $value)"
            }
        }
        # every figure the script prints is in a known-answer file
        if {$verdict eq "ok" && [dict size $result] != [llength $lines] && $case eq "known"} {
            set verdict "FAIL ([dict size $result] figures, [llength $lines] expected)"
        }
    }
    if {$verdict ne "ok"} {
        incr failed
    }
    puts "$case: $verdict"
}

puts "[expr {[llength $cases] - $failed}] of [llength $cases] cases pass"
exit [expr {$failed > 0}]
