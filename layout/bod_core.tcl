# bod_core from the kit's device generators, written as GDS to $env(LAYOUT_GDS)

set output build/layout/bod_core.gds
if {[info exists env(LAYOUT_GDS)]} {
    set output $env(LAYOUT_GDS)
}

# device sizes (um), each as in the schematic
set input_w 8.0          ;# half of xinp or xinn, drawn twice
set input_l 2.0
set cross_w 4.0
set cross_l 0.3
set precharge_w 1.0
set precharge_l 0.13
set tail_w 2.0           ;# half of xtail, one on each side
set tail_l 0.13
set sense_w 0.6
set sense_l 0.5
set cut_w 1.2
set cut_l 0.13
set clear_w 0.5
set clear_l 0.3
set hold_w 0.6
set hold_l 0.13
set driver_pw 0.6
set driver_nw 0.15
set driver_l 0.13
set latch_w 0.6
set latch_l 0.13
set inverter_pw 2.0
set inverter_nw 1.0
set inverter_l 0.13
set pull_w 10.0
set pull_l 0.45
set load_w 0.5
set load_l 0.4
set detector_w 0.3
set detector_l 5.0
set weak_w 0.3
set weak_l 10.0
set ok_pw 1.0
set ok_pl 0.4
set ok_nw 0.5
set ok_nl 0.45
set force_w 1.0
set force_l 0.4
set out_pw 6.0
set out_nw 3.0
set out_pl 0.4
set out_nl 0.45

# wiring pitch and widths (um)
set wire 0.2
set track_pitch 0.45
set spine_pitch 1.0
set channel_margin 0.5

# Rows from the bottom up. Each row lists its devices from the centre axis outwards, to the
# left (drawn mirrored) and to the right: name, w, l, drain, gate, source. The bulk is the
# row's guard rings, which abut from device to device. The inn halves are listed with source
# and drain swapped, so that the sp and sn drains face each other and each has a tail source
# on its other side.
set rows [list \
    [dict create kind lvn bulk vss left [list \
        [list xinn_a $input_w $input_l tail inn sn] \
        [list xinp_a $input_w $input_l sp inp tail] \
        [list dummy_a $input_w $input_l vss vss vss] \
        [list xtail_a $tail_w $tail_l tail clk vss]] \
    right [list \
        [list xinn_b $input_w $input_l tail inn sn] \
        [list xinp_b $input_w $input_l sp inp tail] \
        [list dummy_b $input_w $input_l vss vss vss] \
        [list xtail_b $tail_w $tail_l tail clk vss]]] \
    [dict create kind lvn bulk vss left [list \
        [list xcrossp $cross_w $cross_l fp fn sp] \
        [list xclearpa $clear_w $clear_l dp fp clearp] \
        [list xclearpb $clear_w $clear_l clearp fn vss] \
        [list xholdp $hold_w $hold_l dp dn vss] \
        [list xdrvpn $driver_nw $driver_l reset_latch_n dp vss]] \
    right [list \
        [list xcrossn $cross_w $cross_l fn fp sn] \
        [list xclearna $clear_w $clear_l dn fn clearn] \
        [list xclearnb $clear_w $clear_l clearn fp vss] \
        [list xholdn $hold_w $hold_l dn dp vss] \
        [list xdrvnn $driver_nw $driver_l set_n dn vss]]] \
    [dict create kind lvp bulk vdd left [list \
        [list xprep $precharge_w $precharge_l fp clk vdd] \
        [list xsensepp $sense_w $sense_l dp fp cutp] \
        [list xcutp $cut_w $cut_l cutp dn vdd] \
        [list xdrvpp $driver_pw $driver_l reset_latch_n dp vdd]] \
    right [list \
        [list xpren $precharge_w $precharge_l fn clk vdd] \
        [list xsensenp $sense_w $sense_l dn fn cutn] \
        [list xcutn $cut_w $cut_l cutn dp vdd] \
        [list xdrvnp $driver_pw $driver_l set_n dn vdd]]] \
    [dict create kind lvn bulk vss left [list \
        [list xsetna $latch_w $latch_l below set_n setmid] \
        [list xsetnb $latch_w $latch_l setmid below_n vss] \
        [list xinvn $inverter_nw $inverter_l inb brownout vss]] \
    right [list \
        [list xresetna $latch_w $latch_l below_n reset_latch_n resetmid] \
        [list xresetnb $latch_w $latch_l resetmid below vss]]] \
    [dict create kind lvp bulk vdd left [list \
        [list xsetpa $latch_w $latch_l below set_n vdd] \
        [list xsetpb $latch_w $latch_l below below_n vdd] \
        [list xinvp $inverter_pw $inverter_l inb brownout vdd]] \
    right [list \
        [list xresetpa $latch_w $latch_l below_n reset_latch_n vdd] \
        [list xresetpb $latch_w $latch_l below_n below vdd]]] \
    [dict create kind hvn bulk vss left {} right [list \
        [list xsense $detector_w $detector_l vddlow vdd vss] \
        [list xfoot $pull_w $pull_l foot vddok vss] \
        [list xpulla $pull_w $pull_l a brownout foot] \
        [list xpullb $pull_w $pull_l b inb foot] \
        [list xoutn $out_nw $out_nl reset_n b vss] \
        [list xokn $ok_nw $ok_nl vddok vddlow vss]]] \
    [dict create kind hvp bulk vrst left {} right [list \
        [list xweak1 $weak_w $weak_l vddlow vdd w1] \
        [list xweak2 $weak_w $weak_l w1 vdd w2] \
        [list xweak3 $weak_w $weak_l w2 vdd w3] \
        [list xweak4 $weak_w $weak_l w3 vdd w4] \
        [list xokp $ok_pw $ok_pl vddok vddlow vrst] \
        [list xforce $force_w $force_l b vddok vrst] \
        [list xloada $load_w $load_l a b vrst] \
        [list xloadb $load_w $load_l b a vrst] \
        [list xoutp $out_pw $out_pl reset_n b vrst] \
        [list xweak8 $weak_w $weak_l w7 vdd vrst] \
        [list xweak7 $weak_w $weak_l w6 vdd w7] \
        [list xweak6 $weak_w $weak_l w5 vdd w6] \
        [list xweak5 $weak_w $weak_l w4 vdd w5]]]]

set ports {clk inp inn brownout below reset_n vdd vrst vss}

# differential pairs, wired as mirror images
foreach {first second} {fp fn sp sn dp dn cutp cutn clearp clearn inp inn set_n reset_latch_n setmid resetmid below below_n} {
    set partner($first) $second
    set partner($second) $first
}
# the pairs that set the offset or the speed get free tracks around and between them
set spaced {fp sp dp inp}
# the halves of a common-centroid pair sit at different distances from the axis, so their
# tracks are drawn to the same reach
set centroid {sp sn inp inn}
# the tail falls at every clock edge, so it runs on both sides of the source pair where it is present
set flank(sp) tail
set flank(sn) tail
# the input gates get a vss track on each side, so that inp and inn see the same neighbours
set flank(inp) vss
set flank(inn) vss
# the comparator's outputs carry the longest spines, so their tracks sit next to the rows they leave
set near {set_n reset_latch_n}
# A riser to the deeper track of a pair crosses more tracks than its partner's, which loads one
# side only. The fp and dp pairs are turned in channel 1 to even this out. Without that, and
# without the vss tracks beside the input gates, the core's own threshold in the decision bench
# was -1.3 to -2.5 mV.
set turned(1) {fp dp}

# one cell for each kind and size, drawn about its own origin with a guard ring
set generators {lvn sg13_lv_nmos lvp sg13_lv_pmos hvn sg13_hv_nmos hvp sg13_hv_pmos}

# Rings of neighbours share a rail, and only the device on its right contacts it, so that
# the two cells' contact arrays never overlap. The ring stands 0.6 um off the gate ends for
# the pSD rules at the thick oxide, and the gate contact 0.45 um off the channel keeps its
# via clear of the source and drain vias of narrow devices.
proc device_cell {kind w l left_contact} {
    global generators pins
    set name [string map {. p} "${kind}_w${w}_l${l}_c${left_contact}"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        set generator sg13g2::[dict get $generators $kind]
        set parameters [dict merge [${generator}_defaults] [dict create w $w l $l \
            guard 1 glc $left_contact grc 0 set_x_to_guard 0.5 set_y_to_guard 0.6 \
            topc 1 botc 0 gate_to_polycont 0.45 doports 1]]
        load $name
        box values 0 0 0 0
        ${generator}_draw $parameters
        foreach terminal {D S G} {
            findlabel $terminal
            dict set pins($name) $terminal [lrange [box values] 0 1]
        }
        dict set pins($name) ring [property FIXED_BBOX]
        select top cell
        erase labels

        # pads grown to the metal1 minimum area
        lassign [dict get $pins($name) G] x y
        rect metal1 [expr {$x - 0.215}] [expr {$y - 0.105}] [expr {$x + 0.215}] [expr {$y + 0.2}]
        foreach terminal {D S} {
            lassign [dict get $pins($name) $terminal] x y
            rect metal1 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.16}]
        }
    }
    return $name
}

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# device columns about the axis at x = 0, the first device left of it leaving the shared rail alone
set index 0
foreach row $rows {
    set column(left) {}
    set column(right) {}
    set half 0
    foreach side {left right} sign {-1 1} {
        set cursor 0.0
        set left_contact [expr {$side eq "right"}]
        foreach device [dict get $row $side] {
            lassign $device name w l drain gate source
            set cell [device_cell [dict get $row kind] $w $l $left_contact]
            set left_contact 1
            lassign [dict get $pins($cell) ring] x1 y1 x2 y2
            set width [expr {$x2 - $x1}]
            set x [expr {$cursor + $sign * $width / 2.0}]
            set cursor [expr {$cursor + $sign * $width}]
            set half [expr {max($half, $y2)}]
            # mirrored to the left of the axis
            set entry [dict create cell $cell x $x mirror [expr {$sign < 0}]]
            foreach terminal {D S G} net [list $drain $source $gate] {
                lassign [dict get $pins($cell) $terminal] pin_x pin_y
                dict set entry $terminal [list $net [expr {$x + $sign * $pin_x}] $pin_y]
            }
            lappend column($side) $entry
        }
        set end($side) $cursor
    }
    # mirrored pairs side by side in the list, so that they take neighbouring tracks
    set devices {}
    for {set i 0} {$i < max([llength $column(left)], [llength $column(right)])} {incr i} {
        foreach side {left right} {
            if {$i < [llength $column($side)]} {lappend devices [lindex $column($side) $i]}
        }
    }
    lset rows $index [dict merge $row [dict create devices $devices half $half left_end $end(left)]]
    incr index
}

# Channel k lies below row k: gate tracks of row k-1 at its bottom, drain, source and bulk
# tracks of row k at its top. The two nets of a differential pair take neighbouring tracks,
# and those that set the offset or the speed get free tracks around and between them.
set row_count [llength $rows]
for {set k 0} {$k <= $row_count} {incr k} {
    set gate_nets($k) {}
    set channel_nets($k) {}
}

# Spaced pairs nest, each around those found before it, so that the order of the tracks reads
# the same after swapping every pair and turning it over: each net of a pair then has the
# mirror image of its partner's neighbours.
proc order_tracks {nets {turned {}}} {
    global partner spaced flank near
    set block {}
    set rest {}
    set first {}
    foreach net $near {
        if {$net in $nets} {lappend first $net}
    }
    foreach net $nets {
        if {$net in $block || $net in $rest || $net in $first} continue
        if {[info exists partner($net)] && ($net in $spaced || $partner($net) in $spaced)} {
            if {$net in $turned} {set net $partner($net)}
            set block [concat [list $net] [expr {[llength $block] ? [list "" {*}$block ""] : [list ""]}] [list $partner($net)]]
            if {[info exists flank($net)] && $flank($net) in $nets} {
                set block [list $flank($net) "" {*}$block "" $flank($net)]
            }
        } elseif {[info exists partner($net)]} {
            lappend rest $net $partner($net)
        } else {
            lappend rest $net
        }
    }
    if {[llength $block] && [llength $rest]} {lappend block ""}
    if {[llength $first] && [llength $block]} {lappend first ""}
    return [concat $first $block $rest]
}

set index 0
foreach row $rows {
    set above [expr {$index + 1}]
    foreach device [dict get $row devices] {
        lappend present($above,gate) [lindex [dict get $device G] 0]
        foreach terminal {D S} {
            lappend present($index,channel) [lindex [dict get $device $terminal] 0]
        }
    }
    lappend present($index,channel) [dict get $row bulk]
    incr index
}
foreach key [array names present] {
    lassign [split $key ,] k part
    if {$part eq "gate"} {
        set gate_nets($k) [order_tracks $present($key)]
    } elseif {[info exists turned($k)]} {
        set channel_nets($k) [order_tracks $present($key) $turned($k)]
    } else {
        set channel_nets($k) [order_tracks $present($key)]
    }
}

# heights from the bottom up
set y 0.0
for {set k 0} {$k <= $row_count} {incr k} {
    set bottom $y
    set slot 0
    foreach net $gate_nets($k) {
        if {$net ne ""} {
            dict lappend tracks $net [list $k gate [expr {$bottom + $channel_margin + $slot * $track_pitch}]]
        }
        incr slot
    }
    set count [expr {[llength $gate_nets($k)] + [llength $channel_nets($k)]}]
    set top [expr {$bottom + 2 * $channel_margin + max(0, $count - 1) * $track_pitch + $track_pitch}]
    set slot 0
    foreach net $channel_nets($k) {
        if {$net ne ""} {
            dict lappend tracks $net [list $k channel [expr {$top - $channel_margin - $slot * $track_pitch}]]
        }
        incr slot
    }
    if {$k < $row_count} {
        set row [lindex $rows $k]
        # room for the n-well and the thick-oxide margin past the ring
        set half [expr {[dict get $row half] + ([string match hv* [dict get $row kind]] ? 1.0 : 0.6)}]
        set center [expr {$top + $half}]
        lset rows $k [dict merge $row [dict create y $center]]
        set y [expr {$center + $half}]
    }
}

load bod_core

proc track_y {net channel part} {
    global tracks
    foreach track [dict get $tracks $net] {
        lassign $track k which y
        if {$k == $channel && $which eq $part} {return $y}
    }
    error "no $part track of $net in channel $channel"
}

# devices, and wires from their pins to the tracks
set index 0
set net_pins {}
foreach row $rows {
    set center [dict get $row y]
    foreach device [dict get $row devices] {
        set orientation [expr {[dict get $device mirror] ? "h" : "0"}]
        getcell [dict get $device cell] $orientation child 0 0 parent [format %.3fum [dict get $device x]] [format %.3fum $center]

        lassign [dict get $device G] net x y
        set track [track_y $net [expr {$index + 1}] gate]
        rect metal2 [expr {$x - $wire / 2}] [expr {$center + $y}] [expr {$x + $wire / 2}] [expr {$track + 0.15}]
        via via2 $x $track
        dict lappend net_pins $net [list [expr {$index + 1}] gate $x]

        foreach terminal {D S} {
            lassign [dict get $device $terminal] net x y
            set track [track_y $net $index channel]
            rect metal2 [expr {$x - $wire / 2}] [expr {$track - 0.15}] [expr {$x + $wire / 2}] [expr {$center + $y}]
            via via2 $x $track
            dict lappend net_pins $net [list $index channel $x]
        }
    }

    # bulk tap off the outer rail of the leftmost ring
    set rail [dict get $row left_end]
    set x [expr {$rail - 0.7}]
    set track [track_y [dict get $row bulk] $index channel]
    rect metal1 [expr {$rail - 1.0}] [expr {$center - 0.15}] [expr {$rail + 0.08}] [expr {$center + 0.15}]
    via via1 $x $center
    rect metal2 [expr {$x - $wire / 2}] [expr {$track - 0.15}] [expr {$x + $wire / 2}] [expr {$center + 0.15}]
    via via2 $x $track
    dict lappend net_pins [dict get $row bulk] [list $index channel $x]
    incr index
}

# A net with more than one track is joined on a metal4 spine, in the free column nearest
# the middle of its pins. The two nets of a pair take mirrored columns and one height.
proc y_range {net} {
    global tracks
    set ys [lmap track [dict get $tracks $net] {lindex $track 2}]
    return [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}

proc slot_free {slot low high} {
    global spines
    dict for {net other} $spines {
        lassign $other other_slot other_low other_high
        if {$other_slot == $slot && $other_low < $high + 1.0 && $other_high > $low - 1.0} {return 0}
    }
    return 1
}

# Pairs take their columns from the axis outwards in this order, each outside every pair placed
# before it over the same heights. The output spines then stand between the regenerative nodes
# and the clock spine, which otherwise couples into only one side.
set spine_order {sn dp fp reset_latch_n below}
set spines {}
foreach net [concat $spine_order [dict keys $tracks]] {
    if {![info exists partner($net)] || [dict exists $spines $net]} continue
    lassign [y_range $net] low high
    lassign [y_range $partner($net)] partner_low partner_high
    if {$low == $high && $partner_low == $partner_high} continue
    set low [expr {min($low, $partner_low)}]
    set high [expr {max($high, $partner_high)}]
    set start 1
    dict for {other value} $spines {
        lassign $value other_slot other_low other_high
        if {$other_low < $high + 1.0 && $other_high > $low - 1.0} {
            set start [expr {max($start, abs($other_slot) + 1)}]
        }
    }
    for {set slot $start} {![slot_free $slot $low $high] || ![slot_free -$slot $low $high]} {incr slot} {}
    dict set spines $net [list -$slot $low $high]
    dict set spines $partner($net) [list $slot $low $high]
}
foreach net [concat vss [dict keys $tracks]] {
    set list [dict get $tracks $net]
    if {[llength $list] < 2 || [dict exists $spines $net]} continue
    lassign [y_range $net] low high
    set xs [lmap pin [dict get $net_pins $net] {lindex $pin 2}]
    set middle [expr {round(([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0 / $spine_pitch)}]
    # vss runs up the axis, between the mirrored spines of the pairs
    if {$net eq "vss"} {set middle 0}
    for {set step 0} {1} {incr step} {
        set slot [expr {$middle + ($step % 2 ? 1 : -1) * (($step + 1) / 2)}]
        if {[slot_free $slot $low $high]} break
    }
    dict set spines $net [list $slot $low $high]
}

proc spine_x {net} {
    global spines spine_pitch
    if {![dict exists $spines $net]} {return ""}
    return [expr {[lindex [dict get $spines $net] 0] * $spine_pitch}]
}

# the pin columns that a track must reach
proc track_span {net k part} {
    global net_pins
    set xs {}
    if {[dict exists $net_pins $net]} {
        foreach pin [dict get $net_pins $net] {
            lassign $pin pin_k pin_part pin_x
            if {$pin_k == $k && $pin_part eq $part} {lappend xs $pin_x}
        }
    }
    if {[spine_x $net] ne ""} {lappend xs [spine_x $net]}
    return $xs
}

# tracks on metal3
dict for {net list} $tracks {
    set spine_x [spine_x $net]
    foreach track $list {
        lassign $track k part y
        set xs [track_span $net $k $part]
        if {$net in $centroid} {
            set reach [tcl::mathfunc::max {*}[lmap x [concat $xs [track_span $partner($net) $k $part]] {expr {abs($x)}}]]
            set xs [list -$reach $reach]
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
        # a short track is drawn at least 0.8 um long for the Metal3 minimum area
        set short [expr {ceil(max(0, 0.8 - ($x2 - $x1)) / 2 / 0.005) * 0.005}]
        rect metal3 [expr {$x1 - $short}] [expr {$y - $wire / 2}] [expr {$x2 + $short}] [expr {$y + $wire / 2}]
        if {$spine_x ne ""} {via via3 $spine_x $y}
        dict set label_at $net [list [expr {[tcl::mathfunc::min {*}$xs] - 0.125}] $y metal3]
    }
    if {$spine_x ne ""} {
        lassign [lrange [dict get $spines $net] 1 2] low high
        rect metal4 [expr {$spine_x - $wire / 2}] [expr {$low - 0.15}] [expr {$spine_x + $wire / 2}] [expr {$high + 0.15}]
        dict set label_at $net [list $spine_x [expr {$low - 0.125}] metal4]
    }
}

# ports, in the order of the schematic
set number 1
foreach net $ports {
    lassign [dict get $label_at $net] x y layer
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $net c $layer
    select area label
    port make $number
    incr number
}

file mkdir [file dirname $output]
gds write $output
quit -noprompt
