# reading of a mapped Yosys netlist, shared by the writers of its SPICE and XSPICE forms
package require json

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spice_name {name} {
    regsub -all {[^A-Za-z0-9_]} [string trimleft $name \\] _ name
    return [string tolower $name]
}

# pin order of every kit cell, from the kit's SPICE file
proc read_pin_orders {cell_spice order_array} {
    upvar $order_array pin_order
    foreach line [split [read_file $cell_spice] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
            set pin_order($cell) [string trim $pins]
        }
    }
}

# the name of the one top module and its netlist
proc read_top {json_file} {
    set design [json::json2dict [read_file $json_file]]
    set tops {}
    dict for {name module} [dict get $design modules] {
        if {[dict exists $module attributes top]} {
            lappend tops $name
        }
    }
    if {[llength $tops] != 1} {
        error "expected one top module, found [llength $tops]"
    }
    set top [lindex $tops 0]
    return [list $top [dict get $design modules $top]]
}

# a name for every bit, ports first; returns the port names in order
proc name_bits {module name_array} {
    upvar $name_array bit_name
    set port_names {}
    foreach {name port} [dict get $module ports] {
        set bits [dict get $port bits]
        if {[llength $bits] != 1} {
            error "port $name is [llength $bits] bits wide"
        }
        set bit_name([lindex $bits 0]) [spice_name $name]
        lappend port_names [spice_name $name]
    }
    foreach {name net} [dict get $module netnames] {
        set bits [dict get $net bits]
        set index 0
        foreach bit $bits {
            if {![info exists bit_name($bit)]} {
                if {[llength $bits] == 1} {
                    set bit_name($bit) [spice_name $name]
                } else {
                    set bit_name($bit) [spice_name ${name}_$index]
                }
            }
            incr index
        }
    }
    return $port_names
}
