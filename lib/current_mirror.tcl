namespace eval kiesel {
    variable current_mirror_schema {
        {name          name    {}        {}}
        {type          choice  n         {n p}}
        {w             length  {}        {0.42 20.0}}
        {l             length  2.0       {0.5 20.0}}
        {ratios        list    {}        {}}
        {unit_fingers  integer {}        {2 200}}
        {cascode       choice  on        {on off}}
        {cascode_l     length  0         {0 20.0}}
        {cascode_body  choice  auto      {auto common own}}
        {pattern       choice  centroid  {centroid interdigitated}}
        {taps          choice  off       {off on}}
        {reference     choice  diode     {diode none}}
        {bus_width     length  0.5       {0.32 5.0}}
        {ring_width    length  0.5       {0.41 5.0}}
        {ring_pitch    length  0.5       {0.36 5.0}}
        {rail          name    auto      {}}
        {folder        path    build     {}}
    }
    variable mirror_rules {
        bus_gap        300
        ring_clearance 500
        island_gap    1000
        well_gap      3000
        strap_width    500
        strap_pitch   1000
    }
}

proc kiesel::range {count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values $index
    }
    return $values
}

proc kiesel::mirror_rule {name} {
    variable mirror_rules
    return [dict get $mirror_rules $name]
}

# FINGER ORDER
# Fingers come in pairs around a drain strip, so that neighbouring devices
# share a source strip. Returns one device index per finger.
proc kiesel::mirror_order {fingers pattern {names {}}} {
    set pairs [lmap count $fingers {expr {$count / 2}}]
    set order {}
    if {$pattern eq "interdigitated"} {
        set left $pairs
        while {[tcl::mathop::+ {*}$left] > 0} {
            foreach device [lsearch -all -not -exact $left 0] {
                lappend order $device $device
                lset left $device [expr {[lindex $left $device] - 1}]
            }
        }
        return $order
    }

    # centroid: one half mirrored, an odd pair count takes the centre
    set odd [lsearch -all [lmap count $pairs {expr {$count % 2}}] 1]
    if {[llength $odd] > 1} {
        if {[llength $names]} {
            set odd [lmap device $odd {lindex $names $device}]
        }
        fail current_mirror "parameter 'pattern' is centroid, but devices [join $odd {, }] have odd pair counts and only one can take the centre"
    }
    set left [lmap count $pairs {expr {$count / 2}}]
    set half {}
    while {[tcl::mathop::+ {*}$left] > 0} {
        foreach device [lsearch -all -not -exact $left 0] {
            lappend half $device
            lset left $device [expr {[lindex $left $device] - 1}]
        }
    }
    set middle [expr {[llength $odd] ? [list [lindex $odd 0]] : {}}]
    foreach device [concat $half $middle [lreverse $half]] {
        lappend order $device $device
    }
    return $order
}

# Strip nets of a row of finger pairs: source, drain, source, ...
proc kiesel::pair_row_strips {order source_of drain_of} {
    set strips [list [lindex $source_of [lindex $order 0]]]
    foreach {first second} $order {
        lappend strips [lindex $drain_of $first] [lindex $source_of $first]
    }
    return $strips
}

proc kiesel::via_stack {x y layers} {
    foreach layer $layers {
        set half [dict get {via1 130 via2 140} $layer]
        paint $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# CURRENT MIRROR CELL
proc kiesel::current_mirror {parameters} {
    variable current_mirror_schema
    set values [resolve current_mirror $current_mirror_schema $parameters]
    dict with values {}
    if {[llength $ratios] < 1 || [llength $ratios] > 8} {
        fail current_mirror "parameter 'ratios' is '$ratios', not one to eight output ratios"
    }
    foreach ratio $ratios {
        if {![string is integer -strict $ratio] || $ratio < 1 || $ratio > 16} {
            fail current_mirror "parameter 'ratios' has '$ratio', not a whole ratio from 1 to 16"
        }
    }
    if {$unit_fingers % 2} {
        fail current_mirror "parameter 'unit_fingers' is $unit_fingers, not even"
    }
    if {$cascode_l == 0} {
        set cascode_l $l
    } elseif {$cascode_l < 500} {
        fail current_mirror "parameter 'cascode_l' is [expr {$cascode_l / 1000.0}] um, below the minimum 0.5 um"
    }
    if {$cascode_body eq "auto"} {
        set cascode_body [expr {$type eq "p" ? "own" : "common"}]
    }
    if {$type eq "n" && $cascode_body eq "own"} {
        fail current_mirror "parameter 'cascode_body' is own, which an NMOS on the substrate can't have"
    }
    if {$taps eq "on" && $cascode eq "off"} {
        fail current_mirror "parameter 'taps' is on, which needs cascode on"
    }
    if {$rail eq "auto"} {
        set rail [expr {$type eq "n" ? "VSS" : "VDD"}]
    }
    set outputs [lmap index [range [llength $ratios]] {string cat OUT [expr {$index + 1}]}]
    set tap_ports [expr {$taps eq "on" ? [lmap index [range [llength $ratios]] {string cat TAP [expr {$index + 1}]}] : {}}]
    if {$rail in [concat REF BIAS $outputs $tap_ports]} {
        fail current_mirror "parameter 'rail' is '$rail', a net of the mirror"
    }
    dict set values rail $rail
    dict set values cascode_body $cascode_body

    # DEVICES
    # Device 0 is the reference and device k drives OUTk. Without a
    # reference the row holds the outputs alone.
    set labels [range [expr {[llength $ratios] + 1}]]
    set fingers [concat [list $unit_fingers] [lmap ratio $ratios {expr {$ratio * $unit_fingers}}]]
    set drains [concat REF $outputs]
    if {$reference eq "none"} {
        set labels [lrange $labels 1 end]
        set fingers [lrange $fingers 1 end]
        set drains $outputs
    }
    set order [mirror_order $fingers $pattern $drains]
    set devices [llength $fingers]
    # without cascodes REF's drain strips get a bus of their own, joined to the gate bus
    if {$cascode eq "on"} {
        set middles [lmap label $labels {expr {$taps eq "on" && $label > 0 ? "TAP$label" : "MID$label"}}]
    } else {
        set middles [lmap label $labels {expr {$label == 0 ? "REF_DRAIN" : "OUT$label"}}]
    }
    set sources [lrepeat $devices $rail]
    set ring_tap [expr {$type eq "n" ? "p" : "n"}]
    set clearance [mirror_rule ring_clearance]

    new_cell $name
    set lines {}
    set joins {}
    set cell_top 0

    # BOTTOM ROW
    # Gates on REF. The end dummies have both strips on the rail, so they are shorted.
    set strips [pair_row_strips $order $sources $middles]
    set strips [concat [list $rail] $strips [list $rail]]
    set gates [lrepeat [expr {[llength $order] + 2}] REF]
    lassign [row_buses $w $bus_width [mirror_rule bus_gap] {REF} [concat [list $rail] $middles]] buses bottom_top bottom
    set row [finger_row $type $l $w $gates $strips $buses]
    set row_end [dict get $row end]
    set netlist_name [dict create REF_DRAIN REF]
    for {set index 1} {$index <= [llength $order]} {incr index} {
        set left [lindex $strips $index]
        set right [lindex $strips $index+1]
        set drain [expr {$left eq $rail ? $right : $left}]
        if {[dict exists $netlist_name $drain]} {
            set drain [dict get $netlist_name $drain]
        }
        lappend lines [mos_line M$index $drain REF $rail $rail $type $w $l]
    }
    lappend lines [mos_line DUMMY1 $rail REF $rail $rail $type $w $l]
    lappend lines [mos_line DUMMY2 $rail REF $rail $rail $type $w $l]
    set right_edge [expr {$row_end + $clearance + $ring_width}]
    set top_of_all $bottom_top

    # CASCODE ISLANDS
    # Each cascode sits on its own diffusion, in its own well and ring when
    # its body is its source. A metal 3 strap in the gap after each island
    # joins its middle net to the bottom row's bus.
    if {$cascode eq "on"} {
        set base [expr {$bottom_top + 2 * ($clearance + $ring_width) + [mirror_rule well_gap]}]
        set x 0
        foreach device [range $devices] label $labels {
            set count [lindex $fingers $device]
            set middle [lindex $middles $device]
            set drain [lindex $drains $device]
            set island_strips [list $middle $middle]
            for {set finger 0} {$finger < $count / 2} {incr finger} {
                lappend island_strips $drain $middle
            }
            lappend island_strips $middle
            set island_gates [lrepeat [expr {$count + 2}] BIAS]
            lassign [row_buses $w $bus_width [mirror_rule bus_gap] {BIAS} [list $middle $drain]] local island_top local_bottom
            set base_y [expr {$base - $local_bottom + $clearance}]
            set bias_low [expr {$base_y + $island_top - $bus_width}]
            set island [shifted $x $base_y {finger_row $type $cascode_l $w $island_gates $island_strips $local}]
            set island_end [dict get $island end]
            set body [expr {$cascode_body eq "own" ? $middle : $rail}]
            for {set finger 1} {$finger <= $count} {incr finger} {
                lappend lines [mos_line C$label.$finger $drain BIAS $middle $body $type $w $cascode_l]
            }
            lappend lines [mos_line CDUMMY$label.1 $middle BIAS $middle $body $type $w $cascode_l]
            lappend lines [mos_line CDUMMY$label.2 $middle BIAS $middle $body $type $w $cascode_l]

            set island_right [expr {$x + $island_end}]
            if {$cascode_body eq "own"} {
                set island_inner [list [expr {$x - $clearance}] [expr {$base_y + $local_bottom - $clearance}] \
                    [expr {$island_right + $clearance}] [expr {$bias_low + $bus_width + $clearance}]]
                set outer [draw_guard_ring $island_inner n $middle $ring_width $ring_pitch]
                set cell_top [expr {max($cell_top, [lindex $outer 3])}]
                # the ring's net is the island's middle bus
                lassign [dict get $local $middle] layer low high
                paint m2 [expr {$x - $clearance - $ring_width}] [expr {$base_y + $low}] $x [expr {$base_y + $high}]
                via_stack [expr {$x - $clearance - $ring_width / 2}] [expr {$base_y + ($low + $high) / 2}] via1
                set island_right [expr {$island_right + $clearance + $ring_width}]
            }

            # local buses run to the straps after the island
            set strap [expr {$island_right + [mirror_rule strap_pitch]}]
            set joined [list $middle $middle]
            dict set tap_strap $middle [list $strap [expr {$base_y + [lindex [dict get $local $middle] 1]}]]
            if {$label == 0} {
                lappend joined REF $drain
            }
            foreach {bottom_net island_net} $joined {
                lassign [dict get $local $island_net] layer low high
                lappend joins [list $bottom_net [expr {$base_y + $low}] [expr {$base_y + $high}] $x $strap]
                set strap [expr {$strap + [mirror_rule strap_pitch]}]
            }
            foreach net [list $middle $drain] {
                lassign [dict get $local $net] layer low high
                paint m2 $x [expr {$base_y + $low}] [expr {$strap - [mirror_rule strap_pitch] + [mirror_rule strap_width]}] [expr {$base_y + $high}]
            }
            dict set island_bus $drain [list [expr {$base_y + [lindex [dict get $local $drain] 1]}] \
                [expr {$base_y + [lindex [dict get $local $drain] 2]}] $x $island_end]
            set right_edge [expr {max($right_edge, $strap)}]
            set x [expr {$strap + [mirror_rule well_gap]}]
        }
        set bias_end [expr {$x - [mirror_rule well_gap]}]
        paint m2 0 $bias_low $bias_end [expr {$bias_low + $bus_width}]
        set top_of_all [expr {$bias_low + $bus_width + ($cascode_body eq "own" ? $clearance + $ring_width : 0)}]
    } elseif {$reference eq "diode"} {
        lappend joins [list REF_DRAIN {*}[lrange [dict get $buses REF] 1 2] 0 [expr {$row_end + $clearance + $ring_width + [mirror_rule strap_pitch]}]]
        set right_edge [expr {$row_end + $clearance + $ring_width + 2 * [mirror_rule strap_pitch]}]
    }

    # JOINS
    foreach join $joins {
        lassign $join bottom_net upper_low upper_high upper_x strap
        lassign [dict get $buses $bottom_net] layer low high
        set strap_right [expr {$strap + [mirror_rule strap_width]}]
        set centre [expr {$strap + [mirror_rule strap_width] / 2}]
        paint m3 $strap $low $strap_right $upper_high
        paint m2 0 $low $strap_right $high
        paint m2 $upper_x $upper_low $strap_right $upper_high
        via_stack $centre [expr {($low + $high) / 2}] via2
        via_stack $centre [expr {($upper_low + $upper_high) / 2}] via2
    }
    foreach {net bus} $buses {
        lassign $bus layer low high
        paint m2 0 $low $row_end $high
    }

    # RINGS
    # one ring around the whole mirror, unless the cascodes have wells of their own
    if {$cascode eq "on" && $cascode_body eq "own"} {
        set inner [list -$clearance [expr {$bottom - $clearance}] [expr {$row_end + $clearance}] [expr {$bottom_top + $clearance}]]
    } else {
        set inner [list -$clearance [expr {$bottom - $clearance}] [expr {$right_edge + $clearance}] [expr {$top_of_all + $clearance}]]
    }
    set outer [draw_guard_ring $inner $ring_tap $rail $ring_width $ring_pitch]
    set cell_top [expr {max($cell_top, [lindex $outer 3])}]
    lassign [dict get $buses $rail] layer low high
    paint m2 [expr {-$clearance - $ring_width}] $low 0 $high
    via_stack [expr {-$clearance - $ring_width / 2}] [expr {($low + $high) / 2}] via1

    # PORTS
    set middle_x [expr {($row_end / 2 / 5) * 5}]
    lassign [dict get $buses REF] layer low high
    port REF m2 [expr {$middle_x - 100}] $low [expr {$middle_x + 100}] $high
    if {$cascode eq "on"} {
        # the islands can end short of the bottom row's middle
        set bias_x [expr {($bias_end / 2 / 5) * 5}]
        port BIAS m2 [expr {$bias_x - 100}] $bias_low [expr {$bias_x + 100}] [expr {$bias_low + $bus_width}]
        foreach net $outputs {
            lassign [dict get $island_bus $net] low high island_x island_end
            set centre [expr {(($island_x + $island_end / 2) / 5) * 5}]
            port $net m2 [expr {$centre - 100}] $low [expr {$centre + 100}] $high
        }
    } else {
        foreach net $outputs {
            lassign [dict get $buses $net] layer low high
            port $net m2 [expr {$middle_x - 100}] $low [expr {$middle_x + 100}] $high
        }
    }

    # TAPS
    # Each tap's strap runs on up to the top edge in metal 3, where no
    # other net lies, and is labelled there.
    foreach net $tap_ports {
        lassign [dict get $tap_strap $net] strap low
        set strap_right [expr {$strap + [mirror_rule strap_width]}]
        paint m3 $strap $low $strap_right $cell_top
        port $net m3 $strap [expr {$cell_top - [mirror_rule strap_width]}] $strap_right $cell_top
    }
    lassign [dict get $buses $rail] layer low high
    port $rail m2 [expr {$middle_x - 100}] $low [expr {$middle_x + 100}] $high
    save_cell $name $folder

    set ports [concat REF [expr {$cascode eq "on" ? "BIAS" : ""}] $outputs $tap_ports [list $rail]]
    write_subckt [file join $folder schematic] $name $ports $lines
    return $values
}
