# runs each measurement deck of tests/cases/measure on ideal stand-ins and
# compares the figures that it prints with their known answers
set folder [file join [file dirname [file normalize [info script]]] cases measure]
set work [file join [pwd] build measure_tests]
file mkdir $work

proc figures_of {deck folder work} {
    set log [file join $work [file rootname $deck].log]
    if {[catch {exec ngspice -b [file join $folder $deck] > $log 2>@1} message]} {
        puts "ngspice failed on $deck: $message"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([a-z_0-9]+) = (\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "$deck prints $name as '$value'"
            }
            dict lappend figures $name $value
        }
    }
    return $figures
}

set passed 0
set failed 0
set channel [open [file join $folder expected.txt] r]
set lines [split [read $channel] \n]
close $channel

foreach line $lines {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    lassign $line deck figure expected tolerance
    if {![info exists done($deck)]} {
        set done($deck) [figures_of $deck $folder $work]
    }

    # name#k is the k-th value printed under name; a bare name must be printed once
    set index 1
    set name $figure
    regexp {^(.*)#([0-9]+)$} $figure -> name index
    set values {}
    if {[dict exists $done($deck) $name]} {
        set values [dict get $done($deck) $name]
    }
    if {$expected eq "absent"} {
        set ok [expr {[llength $values] == 0}]
        set seen [expr {[llength $values] ? $values : "none"}]
    } elseif {$name eq $figure && [llength $values] > 1} {
        set ok 0
        set seen "$values (printed [llength $values] times)"
    } elseif {[llength $values] < $index} {
        set ok 0
        set seen none
    } else {
        set seen [lindex $values [expr {$index - 1}]]
        set ok [expr {abs($seen - $expected) <= $tolerance}]
    }
    if {$ok} {
        incr passed
        puts "pass  $deck $figure = $seen (expected $expected)"
    } else {
        incr failed
        puts "FAIL  $deck $figure = $seen (expected $expected)"
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
