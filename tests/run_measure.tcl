# runs each measurement deck of tests/cases/measure on ideal stand-ins and
# compares the figures that it prints with their known answers
set folder [file join [file dirname [file normalize [info script]]] cases measure]
set work [file join [pwd] build measure_tests]
file mkdir $work

# figures printed as name = number, and ngspice's exit status under "exit status"; a deck that
# ngspice cannot start yields nothing, so each of its cases fails
proc figures_of {deck folder work} {
    set log [file join $work [file rootname $deck].log]
    set status 0
    if {[catch {exec ngspice -b [file join $folder $deck] > $log 2>@1} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            puts "ngspice did not run on $deck: $message"
            return [dict create]
        }
        set status [lindex $code 2]
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set figures [dict create "exit status" $status]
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

set channel [open [file join $folder expected.txt] r]
set lines [split [read $channel] \n]
close $channel

# cases: deck, figure, known answer, tolerance; a line "deck exit N" says that ngspice must
# end that deck with status N, where it would otherwise have to end with 0
set cases {}
set exits [dict create]
foreach line $lines {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    if {[lindex $line 1] eq "exit" && [llength $line] == 3} {
        dict set exits [lindex $line 0] [lindex $line 2]
    } elseif {[llength $line] == 4 || ([llength $line] == 3 && [lindex $line 2] eq "absent")} {
        lappend cases $line
    } else {
        error "expected.txt: '$line' is not a case"
    }
}

# every deck must run to its last block, deck_end.inc, and end with its expected status
set decks {}
foreach case $cases {
    set deck [lindex $case 0]
    if {$deck ni $decks} {
        lappend decks $deck
    }
}
foreach deck [dict keys $exits] {
    if {$deck ni $decks} {
        error "expected.txt: $deck has an exit line and no case"
    }
}
foreach deck $decks {
    set status 0
    if {[dict exists $exits $deck]} {
        set status [dict get $exits $deck]
    }
    lappend cases [list $deck "exit status" $status 0] [list $deck deck_end 1 0]
}

set passed 0
set failed 0
foreach case $cases {
    lassign $case deck figure expected tolerance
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
        # nothing printed counts only from a deck that reached its end
        set ran [dict exists $done($deck) deck_end]
        set ok [expr {[llength $values] == 0 && $ran}]
        set seen [expr {[llength $values] ? $values : ($ran ? "none" : "none, and the deck never ended")}]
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
