#!/usr/bin/env tclsh
# known answers of the noise band arithmetic: tclsh tests/test_noise_band.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches noise_band.tcl]
source $script
set cases [file join $root tests cases noise]
set failures 0

proc check {name condition detail} {
    global failures
    if {$condition} {
        puts "pass $name"
    } else {
        puts "FAIL $name: $detail"
        incr failures
    }
}

proc near {value wanted tolerance} {
    expr {abs($value - $wanted) <= $tolerance * abs($wanted)}
}

# normal tail against tabulated values, both signs
set q [tail 1.0]
check tail_one [near $q 0.158655254 1e-6] "Q(1) = $q"
set q [tail -1.0]
check tail_minus_one [near $q 0.841344746 1e-6] "Q(-1) = $q"
set q [tail 5.3]
check tail_far [near $q 5.7901e-8 1e-3] "Q(5.3) = $q"

# comparator alone: Q(z)^2 at one a year of 10 MHz decisions gives z = 5.3053
set z [expr {[band 394.0 0] / 394.0}]
check band_comparator_only [near $z 5.3053 2e-3] "z = $z"

# twice the noise, twice the band
set one [band 300.0 100.0]
set two [band 600.0 200.0]
check band_scales [near $two [expr {2 * $one}] 1e-6] "$one against $two"

# equal shares lie between every decision independent (z = 5.3053 of the sum) and both decisions
# frozen together (Q(z) at one a year, z = 7.797)
set total [expr {hypot(1.0, 1.0)}]
set distance [band 1.0 1.0]
check band_between_bounds [expr {$distance > 5.3053 * $total && $distance < 7.797 * $total}] \
    "distance $distance against [expr {5.3053 * $total}] and [expr {7.797 * $total}]"

# more divider noise at the same sum widens the band, since it is shared by both decisions
set mostly_comparator [band [expr {sqrt(0.9)}] [expr {sqrt(0.1)}]]
set mostly_divider [band [expr {sqrt(0.1)}] [expr {sqrt(0.9)}]]
check band_shared_wider [expr {$mostly_divider > $mostly_comparator}] \
    "$mostly_divider against $mostly_comparator"

# the whole script on records: 5.3053 * 394 uV over 24/116 and over 43/116
set output [exec tclsh $script [file join $cases known.txt]]
regexp -line {^band33_estimate_mv = (\S+)$} $output -> band33
regexp -line {^band18_estimate_mv = (\S+)$} $output -> band18
regexp -line {^band33_bound_mv = (\S+)$} $output -> bound33
check record_band33 [near $band33 [expr {5.3053 * 0.394 * 232 / 48}] 3e-3] "band33 $band33"
check record_band18 [near $band18 [expr {5.3053 * 0.394 * 232 / 86}] 3e-3] "band18 $band18"
check record_bound33 [near $bound33 [expr {5.3053 * 0.788 * 232 / 48}] 3e-3] "bound33 $bound33"

foreach broken {missing garbled twice} {
    set failed [catch {exec tclsh $script [file join $cases $broken.txt]} message]
    check record_$broken $failed "no error on $broken.txt: $message"
}
set failed [catch {exec tclsh $script [file join $cases absent.txt]} message]
check record_absent $failed "no error on an absent record"

puts "noise band tests: $failures failed"
exit [expr {$failures > 0}]
