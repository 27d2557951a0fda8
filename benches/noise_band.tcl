#!/usr/bin/env tclsh
# Rail distance above the falling trip at which the estimated rate of false assertions in fast
# mode falls below one a year, from the noise record of `make noise`:
#   tclsh benches/noise_band.tcl build/records/noise.txt
#
# Every decision adds the comparator's noise, taken as independent from one decision to the next,
# to the divider's, which the tap's time constant of about one fast period holds nearly frozen, and
# to the comparator's flicker noise from 1 kHz; these two are taken as the same for both decisions. Reset is asserted after two decisions below in a
# row, so a rail at distance d above the trip (d at the comparator input) asserts at a rate of
#   f * integral of phi(x) * Q((d - sigma_divider * x) / sigma_comparator)^2 dx.

set clock_hz 10e6
set year_s [expr {365.25 * 86400}]
set ratios [dict create 33 [expr {24.0 / 116}] 18 [expr {43.0 / 116}]]

proc phi {x} {
    expr {exp(-0.5 * $x * $x) / sqrt(2 * acos(-1))}
}

# upper tail of the unit normal, Q(x) = phi(x) * integral over u > 0 of exp(-x u - u^2 / 2),
# taken up to where the integrand has fallen by exp(-30)
proc tail {x} {
    if {$x < 0} {return [expr {1.0 - [tail [expr {-$x}]]}]}
    set steps 200
    set width [expr {(sqrt($x * $x + 60.0) - $x) / $steps}]
    set sum 0.0
    for {set i 0} {$i <= $steps} {incr i} {
        set u [expr {$i * $width}]
        set weight [expr {$i == 0 || $i == $steps ? 1 : ($i % 2 ? 4 : 2)}]
        set sum [expr {$sum + $weight * exp(-$x * $u - 0.5 * $u * $u)}]
    }
    expr {[phi $x] * $sum * $width / 3}
}

# probability that two decisions in a row read below, distance and sigmas in the same unit
proc pair_below {distance comparator divider} {
    if {$divider <= 0} {return [expr {pow([tail [expr {$distance / $comparator}]], 2)}]}
    # phi beyond 12 is below 1e-32, far under any rate of interest
    set low -12.0
    set high 12.0
    set steps [expr {2 * int(($high - $low) / 0.1)}]
    set width [expr {($high - $low) / $steps}]
    set sum 0.0
    for {set i 0} {$i <= $steps} {incr i} {
        set x [expr {$low + $i * $width}]
        set weight [expr {$i == 0 || $i == $steps ? 1 : ($i % 2 ? 4 : 2)}]
        set reading [tail [expr {($distance - $divider * $x) / $comparator}]]
        set sum [expr {$sum + $weight * [phi $x] * $reading * $reading}]
    }
    expr {$sum * $width / 3}
}

# distance at the comparator input for a rate of one a year, by bisection on the rate's log
proc band {comparator divider} {
    global clock_hz year_s
    set target [expr {1.0 / $year_s / $clock_hz}]
    set total [expr {hypot($comparator, $divider)}]
    set low 0.0
    set high [expr {20.0 * $total}]
    for {set i 0} {$i < 40} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[pair_below $middle $comparator $divider] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {0.5 * ($low + $high)}
}

proc read_figures {path names} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach name $names {
        set found [regexp -all -inline -line "^$name = (\\S+)\$" $text]
        if {[llength $found] != 2} {
            error "$path: $name appears [expr {[llength $found] / 2}] times, once wanted"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value] || $value <= 0} {
            error "$path: $name = $value is not a positive number"
        }
        dict set figures $name $value
    }
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/noise_band.tcl NOISE_RECORD"
        exit 2
    }
    set figures [read_figures [lindex $argv 0] {integrated_uv stiff_integrated_uv slow_uv tap33_uv tap18_uv}]
    foreach range {33 18} {
        set ratio [dict get $ratios $range]
        set divider [expr {hypot([dict get $figures tap${range}_uv], [dict get $figures slow_uv])}]
        foreach {name comparator} [list estimate [dict get $figures integrated_uv] \
                bound [dict get $figures stiff_integrated_uv]] {
            set distance [band $comparator $divider]
            set sigma [expr {hypot($comparator, $divider)}]
            puts "rail_sigma${range}_${name}_mv = [format %.3f [expr {$sigma / $ratio / 1000}]]"
            puts "band${range}_${name}_mv = [format %.2f [expr {$distance / $ratio / 1000}]]"
        }
    }
}
