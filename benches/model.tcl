# block simulations for the model's parameters, then the falling trip of the transistors and of
# the model and the model's release level in both ranges; run by signoff as a command bench, from
# the project's root
set root [pwd]
source [file join $root benches model_figures.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "model: $name is not set"
        exit 1
    }
}
set work $env(SIGNOFF_DIR)
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set standard_cells [file join $pdk ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set debounce [file join $root build logic bod_debounce.spice]
foreach path [list $standard_cells $debounce $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)] {
    if {![file readable $path]} {
        puts stderr "model: missing $path"
        exit 1
    }
}

proc deck_head {title} {
    global env standard_cells
    return "$title\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n.include $standard_cells\n"
}

# the monitor's own level, without its include of the schematic core, which the netlist replaces
proc monitor_level {} {
    global root debounce
    set channel [open [file join $root circuits bod_monitor.spice] r]
    set lines {}
    foreach line [split [read $channel] \n] {
        if {![string match -nocase ".include*" $line]} {
            lappend lines $line
        }
    }
    close $channel
    return "[join $lines \n]\n.include $debounce\n"
}

proc simulate {name text} {
    global work
    set deck [file join $work $name.sp]
    set log [file join $work $name.log]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed on $name.sp ($message), see $log"
    }
    check_log $log
    return [figures_of_log $log]
}

# divider
# The core sits on the tap with its clock low, so the tap carries its real load. The rail ramps
# at 1 V/us from 50 mV above the trip to 50 mV below it. The ratio is the tap over the rail on
# either side of the ramp, and the lag is the time by which the tap passes its middle after the
# rail does, which for a first-order lag is its time constant. The string's load compensation
# can make the tap lead, and the model then takes no lag. Two more runs with hyst high and reset_n
# low give the release taps' ratios about the release levels.
set divider [deck_head "model parameters: divider ratios and settling"]
append divider ".include [file join $root benches model_divider.inc]\n.end\n"

# core threshold and decision time, the decision bench's circuit
set core [deck_head "model parameters: core threshold and decision time"]
append core ".include [file join $root benches decision.inc]\n.end\n"

# shifter delay and vdd detector
# brownout pulses once, then vdd falls at 20 mV/us with vrst up and brownout low
set shifter [deck_head "model parameters: level shifter delay and vdd detector trip"]
append shifter ".include [file join $root benches model_shifter.inc]\n.end\n"

# vrst detector trip and vref detector level, from each detector's own bench with its include of
# the circuit replaced by the netlist
proc detector_deck {name} {
    global root
    set channel [open [file join $root benches $name.sp] r]
    set lines [lrange [split [read $channel] \n] 1 end]
    close $channel
    set text [deck_head "model parameters: $name"]
    foreach line $lines {
        if {[string match -nocase ".include*" $line]} {
            if {[file tail [lindex $line 1]] ne "$name.inc"} {
                continue
            }
            set line ".include [file join $root benches $name.inc]"
        }
        append text $line \n
    }
    return $text
}

# falling trip of the whole monitor, fast mode, decision read at the latch
proc trip_deck {range nominal} {
    global root
    set text [deck_head "model: transistor falling trip, range18=$range"]
    append text [monitor_level]
    append text ".param nominal=$nominal range18=$range span=0.03 slow_search=0\n"
    append text ".include [file join $root benches monitor_bench.inc]\n"
    append text {
.param level={nominal} start={nominal + 0.15} t_step=50n
vmon vmon 0 pwl(0 {start} {t_step} {start} {t_step + 10n} {level})
vdd vdd 0 {vdd}
vrst vrst 0 {vrst}
vpor por_n 0 pwl(0 0 100n 0 101n {vdd})

.control
set num_threads=1
set decision_node = xmonitor.below
save v(xmonitor.below)
.endc
}
    append text ".include [file join $root benches trip_search.inc]\n"
    append text ".include [file join $root benches trip_print.inc]\n.end\n"
    return $text
}

# the model's trip search in Icarus, or with release 1 its search for the release level
proc model_search {range nominal release arguments} {
    global work
    set name [expr {$release ? "release_v" : "trip_v"}]
    set log [file join $work model_[expr {$release ? "release" : "trip"}]$range.log]
    if {[catch {exec vvp -n [file join $work model_trip.vvp] +range18=$range +nominal=$nominal \
            +span=0.03 +halvings=8 +release=$release {*}$arguments > $log 2>@1} message]} {
        error "the model's search for $name failed for range18=$range ($message), see $log"
    }
    return [one_figure [figures_of_log $log] $name $log]
}

if {[catch {
    set figures [simulate divider $divider]
    set ratio33 [one_figure $figures ratio33 divider]
    set ratio18 [one_figure $figures ratio18 divider]
    set release_ratio33 [one_figure $figures release_ratio33 divider]
    set release_ratio18 [one_figure $figures release_ratio18 divider]
    set tap_lag33_ns [one_figure $figures tap_lag33_ns divider]
    set tap_lag18_ns [one_figure $figures tap_lag18_ns divider]
    set tap_tau_ns [lag_to_time_constant $tap_lag33_ns]
    set reference_errors [all_figures $figures reference_error_mv 2 divider]

    set figures [simulate core $core]
    set offset_mv [one_figure $figures threshold_mv core]
    set decision_ns [largest [all_figures $figures time_ns 2 core]]

    set figures [simulate shifter $shifter]
    set shifter_ns [one_figure $figures shifter_ns shifter]
    set shifter_release_ns [one_figure $figures shifter_release_ns shifter]
    set vdd_trip_v [one_figure $figures vdd_trip_v shifter]

    set vrst_trip_v [one_figure [simulate vrst_detector [detector_deck vrst_detector]] rise_v vrst_detector]
    set vref_level_v [one_figure [simulate vref_detector [detector_deck vref_detector]] rise_v vref_detector]

    set trip33 [one_figure [simulate trip33 [trip_deck 0 2.90]] trip_fast_v trip33]
    set trip18 [one_figure [simulate trip18 [trip_deck 1 1.62]] trip_fast_v trip18]

    set arguments [list +bod_ratio33=$ratio33 +bod_ratio18=$ratio18 \
        +bod_release_ratio33=$release_ratio33 +bod_release_ratio18=$release_ratio18 +bod_offset_mv=$offset_mv \
        +bod_decision_ns=$decision_ns +bod_tap_tau_ns=$tap_tau_ns +bod_shifter_ns=$shifter_ns \
        +bod_vdd_trip_v=$vdd_trip_v +bod_vrst_trip_v=$vrst_trip_v \
        +bod_vref_level_v=$vref_level_v]
    set channel [open [file join $work params.args] w]
    puts $channel [join $arguments \n]
    close $channel

    set sources [list [file join $root model bod_monitor_model.sv] [file join $root rtl bod_debounce.sv] \
        [file join $root tb bod_model_trip.sv]]
    if {[catch {exec iverilog -g2012 -o [file join $work model_trip.vvp] {*}$sources 2>@1} message]} {
        error "iverilog failed on the model ($message)"
    }
    set model33 [model_search 0 2.90 0 $arguments]
    set model18 [model_search 1 1.62 0 $arguments]
    set release33 [model_search 0 2.96 1 $arguments]
    set release18 [model_search 1 1.66 1 $arguments]
} message]} {
    puts stderr "model: $message"
    exit 1
}

foreach {name value} [list ratio33 $ratio33 ratio18 $ratio18 \
        release_ratio33 $release_ratio33 release_ratio18 $release_ratio18 offset_mv $offset_mv \
        decision_ns $decision_ns tap_tau_ns $tap_tau_ns tap_lag33_ns $tap_lag33_ns tap_lag18_ns $tap_lag18_ns \
        shifter_ns $shifter_ns shifter_release_ns $shifter_release_ns vdd_trip_v $vdd_trip_v vrst_trip_v $vrst_trip_v vref_level_v $vref_level_v \
        trip33_v $trip33 trip33_model_v $model33 trip18_v $trip18 trip18_model_v $model18 \
        release33_model_v $release33 release18_model_v $release18] {
    puts "$name = $value"
}
foreach value $reference_errors {
    puts "reference_error_mv = $value"
}
puts "trip33_diff_mv = [format %.3f [difference_mv $model33 $trip33]]"
puts "trip18_diff_mv = [format %.3f [difference_mv $model18 $trip18]]"
puts "hysteresis33_model_mv = [format %.3f [difference_mv $release33 $model33]]"
puts "hysteresis18_model_mv = [format %.3f [difference_mv $release18 $model18]]"
