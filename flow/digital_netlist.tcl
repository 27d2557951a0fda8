# writes the mapped Yosys netlist as ngspice XSPICE digital gates, keeping as kit transistors every
# cell that reads clk, below or brownout or drives brownout; the pins that the gates stand for load
# each boundary net as the kit's capacitance, from the Liberty like the gates' delays
source [file join [file dirname [info script]] yosys_netlist.tcl]

lassign $argv json_file cell_spice liberty_file out_file

set kept_ports {clk below brownout}

# inv_1, nand2_1 and nor2_1 tied input to output sit at 0.50 to 0.52 of vdd at tt, slow and fast
set switching_fraction 0.5

# logic of each kit cell used, as XSPICE gates; Y is the output, t1 and t2 are inner nets
set cell_logic {
    sg13g2_inv_1    {{d_inverter A Y}}
    sg13g2_nand2_1  {{d_nand {A B} Y}}
    sg13g2_and3_1   {{d_and {A B C} X}}
    sg13g2_nor2_1   {{d_nor {A B} Y}}
    sg13g2_nor3_1   {{d_nor {A B C} Y}}
    sg13g2_nor4_1   {{d_nor {A B C D} Y}}
    sg13g2_xor2_1   {{d_xor {A B} X}}
    sg13g2_xnor2_1  {{d_xnor {A B} Y}}
    sg13g2_nand3b_1 {{d_inverter A_N t1} {d_nand {t1 B C} Y}}
    sg13g2_a21oi_1  {{d_and {A1 A2} t1} {d_nor {t1 B1} Y}}
    sg13g2_a22oi_1  {{d_and {A1 A2} t1} {d_and {B1 B2} t2} {d_nor {t1 t2} Y}}
    sg13g2_dfrbpq_1 {{d_inverter RESET_B t1} {d_dff {D CLK null t1} Q}}
}

read_pin_orders $cell_spice pin_order

# Liberty: input pin capacitance, and for each output the first row (fastest input slew) of each
# delay and transition table, in ns against load in pF
proc read_liberty {path} {
    global pin_cap arcs
    set cell ""
    set pin ""
    set table ""
    set depth 0
    set pin_depth -1
    set cell_depth -1
    set take_row 0
    foreach line [split [read_file $path] \n] {
        set line [string trim $line]
        if {[regexp {^cell\s*\(\s*"?([^")]+)"?\s*\)} $line -> name]} {
            set cell $name
            set cell_depth $depth
        } elseif {$cell ne "" && [regexp {^pin\s*\(\s*"?([^")]+)"?\s*\)} $line -> name]} {
            set pin $name
            set pin_depth $depth
            set related ""
            set timing_type combinational
        } elseif {$pin ne "" && [regexp {^capacitance\s*:\s*([0-9.eE+-]+)} $line -> value]} {
            set pin_cap($cell,$pin) $value
        } elseif {$pin ne "" && [regexp {^related_pin\s*:\s*"([^"]+)"} $line -> value]} {
            set related $value
        } elseif {$pin ne "" && [regexp {^timing_type\s*:\s*(\w+)} $line -> value]} {
            set timing_type $value
        } elseif {$pin ne "" && [regexp {^(cell_rise|cell_fall|rise_transition|fall_transition)\s*\(} $line -> name]} {
            set table $name
        } elseif {$table ne "" && [regexp {^index_2\s*\(\s*"([^"]+)"} $line -> value]} {
            set loads [split [string map {" " ""} $value] ,]
        } elseif {$table ne "" && [regexp {^values\s*\(} $line]} {
            set take_row 1
        } elseif {$take_row && [regexp {^"([^"]+)"} $line -> value]} {
            lappend arcs($cell,$pin,$table) [list $related $timing_type $loads [split [string map {" " ""} $value] ,]]
            set take_row 0
            set table ""
        }
        incr depth [regexp -all {\{} $line]
        incr depth -[regexp -all {\}} $line]
        if {$pin ne "" && $depth <= $pin_depth} {
            set pin ""
        }
        if {$cell ne "" && $depth <= $cell_depth} {
            set cell ""
        }
    }
}

# linear in load between the table's points
proc interpolate {loads values load} {
    set count [llength $loads]
    for {set i 1} {$i < $count - 1 && [lindex $loads $i] < $load} {incr i} {}
    set x0 [lindex $loads [expr {$i - 1}]]
    set x1 [lindex $loads $i]
    set y0 [lindex $values [expr {$i - 1}]]
    set y1 [lindex $values $i]
    return [expr {$y0 + ($y1 - $y0) * ($load - $x0) / ($x1 - $x0)}]
}

# worst arc of one table at a load, in seconds; type picks the clock or the clear arc of a flop
proc arc_time {cell pin table load {type ""}} {
    global arcs
    set worst 0
    if {![info exists arcs($cell,$pin,$table)]} {
        return $worst
    }
    foreach arc $arcs($cell,$pin,$table) {
        lassign $arc related timing_type loads values
        if {$type ne "" && $timing_type ne $type} {
            continue
        }
        set time [interpolate $loads $values $load]
        if {$time > $worst} {
            set worst $time
        }
    }
    return [expr {$worst * 1e-9}]
}

read_liberty $liberty_file

lassign [read_top $json_file] top module
set port_names [name_bits $module bit_name]

# every cell with its pins by net, and whether it stays on transistors
set cells {}
dict for {name cell} [dict get $module cells] {
    set type [dict get $cell type]
    if {![info exists pin_order($type)] || ![dict exists $cell_logic $type]} {
        error "cell $name is of type $type, which has no SPICE subcircuit or no logic here"
    }
    set pins {}
    set kept 0
    dict for {pin bits} [dict get $cell connections] {
        set bit [lindex $bits 0]
        if {$bit in {0 1 x z} || ![info exists bit_name($bit)]} {
            error "cell $name ($type) pin $pin is tied to $bit"
        }
        set net $bit_name($bit)
        set direction [dict get $cell port_directions $pin]
        dict set pins $pin [list $net $direction]
        if {$net in $kept_ports} {
            set kept 1
        }
    }
    lappend cells [list $type $pins $kept]
}

# which side drives and reads each net: a (transistors) or d (digital)
foreach cell $cells {
    lassign $cell type pins kept
    set side [expr {$kept ? "a" : "d"}]
    dict for {pin entry} $pins {
        lassign $entry net direction
        if {$direction eq "output"} {
            set driver($net) $side
            set driver_cell($net) [list $type $pin]
        } else {
            lappend readers($net) [list $side $type $pin]
        }
    }
}
foreach name $port_names {
    if {![info exists driver($name)]} {
        set driver($name) a
    }
}

# load of each net in pF: the input pins of its readers
foreach net [array names readers] {
    set load($net) 0.0
    set digital_load($net) 0.0
    foreach reader $readers($net) {
        lassign $reader side type pin
        set load($net) [expr {$load($net) + $pin_cap($type,$pin)}]
        if {$side eq "d"} {
            set digital_load($net) [expr {$digital_load($net) + $pin_cap($type,$pin)}]
        }
    }
}

proc digital_net {net} {
    return "d_$net"
}

set lines {}
lappend lines "* generated by flow/digital_netlist.tcl from the Yosys netlist of $top and the kit's Liberty, do not edit"
lappend lines ".subckt $top [join $port_names] vdd vss"
lappend lines ""
lappend lines "* bridges at the cells' switching level"
lappend lines ".model to_digital adc_bridge(in_low={$switching_fraction * vdd} in_high={$switching_fraction * vdd} rise_delay=1e-12 fall_delay=1e-12)"
set bridge 0
foreach net [lsort [array names readers]] {
    set digital_readers 0
    set analog_readers 0
    foreach reader $readers($net) {
        if {[lindex $reader 0] eq "d"} {
            incr digital_readers
        } else {
            incr analog_readers
        }
    }
    if {$driver($net) eq "a" && $digital_readers} {
        lappend lines "ato_digital[incr bridge] \[$net\] \[[digital_net $net]\] to_digital"
        set capacitance [format %.2f [expr {$digital_load($net) * 1000}]]
        lappend lines "xload$bridge $net vss cparasitic c=${capacitance}f"
    }
    if {$driver($net) eq "d" && $analog_readers} {
        set driving $driver_cell($net)
        lassign $driving type pin
        set rise [arc_time $type $pin rise_transition $load($net)]
        set fall [arc_time $type $pin fall_transition $load($net)]
        lappend lines ".model to_analog[incr bridge] dac_bridge(out_low=0 out_high={vdd} t_rise=[format %.3e $rise] t_fall=[format %.3e $fall])"
        lappend lines "ato_analog$bridge \[[digital_net $net]\] \[$net\] to_analog$bridge"
    }
}
lappend lines ""

# cells
set count 0
foreach cell $cells {
    lassign $cell type pins kept
    incr count
    if {$kept} {
        set nodes {}
        foreach pin $pin_order($type) {
            switch -- $pin {
                VDD { lappend nodes vdd }
                VSS { lappend nodes vss }
                default { lappend nodes [lindex [dict get $pins $pin] 0] }
            }
        }
        lappend lines "x$count [join $nodes] $type"
        continue
    }

    # the last gate carries the cell's delay, the inner ones a picosecond
    set gates [dict get $cell_logic $type]
    set last [expr {[llength $gates] - 1}]
    set index 0
    foreach gate $gates {
        lassign $gate model inputs output
        set nets {}
        foreach input $inputs {
            if {$input eq "null"} {
                lappend nets null
            } elseif {[dict exists $pins $input]} {
                lappend nets [digital_net [lindex [dict get $pins $input] 0]]
            } else {
                lappend nets "d_cell${count}_$input"
            }
        }
        if {[dict exists $pins $output]} {
            set output_net [lindex [dict get $pins $output] 0]
            set output_name [digital_net $output_net]
        } else {
            set output_name "d_cell${count}_$output"
        }
        set name "cell${count}_$index"
        if {$index == $last} {
            set cell_load [expr {[info exists load($output_net)] ? $load($output_net) : 0.001}]
            if {$model eq "d_dff"} {
                set rise [arc_time $type $output cell_rise $cell_load rising_edge]
                set fall [arc_time $type $output cell_fall $cell_load rising_edge]
                lappend lines ".model $name d_dff(clk_delay=1e-12 reset_delay=1e-12 rise_delay=[format %.3e $rise] fall_delay=[format %.3e $fall] ic=0)"
                lassign $nets data clock set reset
                lappend lines "a$name $data $clock $set $reset $output_name null $name"
            } else {
                # one delay, the mean of rise and fall: XSPICE delays are transport delays, and with a
                # shorter fall a glitch's trailing edge overtook its leading edge and left a gate high
                set rise [arc_time $type $output cell_rise $cell_load]
                set fall [arc_time $type $output cell_fall $cell_load]
                set delay [format %.3e [expr {($rise + $fall) / 2}]]
                lappend lines ".model $name ${model}(rise_delay=$delay fall_delay=$delay)"
                if {[llength $nets] > 1} {
                    lappend lines "a$name \[[join $nets]\] $output_name $name"
                } else {
                    lappend lines "a$name [lindex $nets 0] $output_name $name"
                }
            }
        } else {
            lappend lines ".model $name ${model}(rise_delay=1e-12 fall_delay=1e-12)"
            if {[llength $nets] > 1} {
                lappend lines "a$name \[[join $nets]\] $output_name $name"
            } else {
                lappend lines "a$name [lindex $nets 0] $output_name $name"
            }
        }
        incr index
    }
}
lappend lines ".ends $top"

set channel [open $out_file w]
puts $channel [join $lines \n]
close $channel
