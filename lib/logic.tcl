namespace eval kiesel {
    # Widths are per finger; the drive strength is the finger count of
    # every device. Defaults follow the function, see logic_widths.
    variable logic_schema {
        {name        name    {}       {}}
        {function    choice  {}       {inverter nand2 nor2 sr_latch}}
        {drive       integer 1        {1 8}}
        {w_n         length  {}       {0.42 10.0}}
        {w_p         length  {}       {0.42 10.0}}
        {l           length  0.5      {0.5 2.0}}
        {bus_width   length  0.5      {0.32 1.0}}
        {ring_width  length  0.5      {0.41 2.0}}
        {ring_pitch  length  0.5      {0.36 5.0}}
        {folder      path    build    {}}
    }
    # Series devices are drawn wider, so that each function drives like
    # the inverter of the same strength
    variable logic_widths {
        inverter {w_n 1 w_p 2}
        nand2    {w_n 2 w_p 2}
        nor2     {w_n 1 w_p 4}
        sr_latch {w_n 1 w_p 4}
    }
    variable logic_bus_gap 300
    variable logic_ring_clearance 500
    variable logic_well_gap 1000    ;# NMOS ring to n-well, at least 0.36 um for diff/tap.20
    variable logic_jumper_gap 600   ;# ring edge to the latch's metal 1 jumper
}

# FUNCTIONS
# One unit of each row: strips from left to right and the gates between
# them. Internal nets start with a lower-case letter and get no bus. The
# latch is two NOR2 gates, Q = NOR(R, QB) and QB = NOR(S, Q).
proc kiesel::logic_units {function} {
    return [dict get {
        inverter {
            ports {A Y VDD VSS} inputs {A} outputs {Y}
            n {strips {VSS Y} gates {A}}
            p {strips {VDD Y} gates {A}}
        }
        nand2 {
            ports {A B Y VDD VSS} inputs {A B} outputs {Y}
            n {strips {VSS m Y} gates {A B}}
            p {strips {VDD Y VDD} gates {A B}}
        }
        nor2 {
            ports {A B Y VDD VSS} inputs {A B} outputs {Y}
            n {strips {Y VSS Y} gates {A B}}
            p {strips {VDD m Y} gates {A B}}
        }
        sr_latch {
            ports {S R Q QB VDD VSS} inputs {S R} outputs {Q QB}
            n {strips {Q VSS QB VSS Q} gates {R S Q QB}}
            p {strips {Q m VDD k QB} gates {QB R S Q}}
        }
    } $function]
}

# Repeats a unit drive times. A copy that ends on another net than it
# starts is mirrored, so that copies always share their joining strip.
# Internal nets get the copy's number.
proc kiesel::logic_row {unit drive} {
    set strips [list [lindex [dict get $unit strips] 0]]
    set gates {}
    set unit_strips [dict get $unit strips]
    set unit_gates [dict get $unit gates]
    set mirror [expr {[lindex $unit_strips 0] ne [lindex $unit_strips end]}]
    for {set copy 1} {$copy <= $drive} {incr copy} {
        set copy_strips $unit_strips
        set copy_gates $unit_gates
        if {$mirror && $copy % 2 == 0} {
            set copy_strips [lreverse $copy_strips]
            set copy_gates [lreverse $copy_gates]
        }
        foreach net [lrange $copy_strips 1 end] {
            lappend strips [expr {[string is lower [string index $net 0]] ? "$net$copy" : $net}]
        }
        lappend gates {*}$copy_gates
    }
    return [list $gates $strips]
}

# Bus key of a gate. An output that also drives a gate (the latch) gets a
# second track above the row, joined to its track below by a jumper.
proc kiesel::logic_gate_key {net outputs} {
    return [expr {$net in $outputs ? "$net.gate" : $net}]
}

# One row in its own guard ring, drawn at the origin
proc kiesel::logic_row_cell {type gates strips outputs w l buses ring_width ring_pitch} {
    variable logic_ring_clearance
    if {$type eq "n"} {
        lassign {p VSS} tap ring_net
    } else {
        lassign {n VDD} tap ring_net
    }
    set keys [lmap net $gates {logic_gate_key $net $outputs}]
    set row_buses $buses
    dict set row_buses $ring_net [dict get $buses RAIL]
    set row [finger_row $type $l $w $keys $strips $row_buses]
    set end [dict get $row end]

    set top -1
    set bottom 1
    dict for {net bus} $buses {
        lassign $bus layer low high
        set top [expr {max($top, $high)}]
        set bottom [expr {min($bottom, $low)}]
    }
    set inner [list -$logic_ring_clearance [expr {$bottom - $logic_ring_clearance}] \
        [expr {$end + $logic_ring_clearance}] [expr {$top + $logic_ring_clearance}]]
    set outer [draw_guard_ring $inner $tap $ring_net $ring_width $ring_pitch]
    return [dict create end $end inner $inner outer $outer ring_net $ring_net]
}

# Via between a metal 2 bus and the metal 1 under it, centred on x
proc kiesel::logic_via {x bus} {
    lassign $bus layer low high
    stub_via $x $low $high
}

# LOGIC CELL
proc kiesel::logic_cell {function parameters} {
    variable logic_schema
    variable logic_widths
    variable logic_bus_gap
    variable logic_ring_clearance
    variable logic_well_gap
    variable logic_jumper_gap
    variable well_enclosure

    if {[llength $parameters] % 2 != 0} {
        fail $function "parameters '$parameters' are not key and value pairs"
    }
    if {[dict exists $parameters function]} {
        fail $function "parameter 'function' is set by the proc"
    }
    set given [dict merge [dict get $logic_widths $function] $parameters [list function $function]]
    set values [resolve $function $logic_schema $given]
    dict with values {}
    set unit [logic_units $function]
    set outputs [dict get $unit outputs]
    set rows {}
    foreach type {n p} {
        dict set rows $type [logic_row [dict get $unit $type] $drive]
    }

    # TRACKS
    # Inputs and the gate tracks of outputs above the rows, outputs and
    # the rail below. The rail track is VSS under the NMOS ring and VDD
    # under the PMOS ring.
    set above [dict get $unit inputs]
    foreach net $outputs {
        if {$net in [lindex [dict get $rows n] 0] || $net in [lindex [dict get $rows p] 0]} {
            lappend above $net.gate
        }
    }
    set width [expr {max($w_n, $w_p)}]
    set buses [lindex [row_buses $width $bus_width $logic_bus_gap $above [concat $outputs RAIL]] 0]

    # ROWS
    new_cell $name
    lassign [dict get $rows n] gates strips
    set n_row [logic_row_cell n $gates $strips $outputs $w_n $l $buses $ring_width $ring_pitch]
    set shift [expr {[lindex [dict get $n_row outer] 2] + $logic_well_gap + $logic_ring_clearance + $ring_width + $well_enclosure}]
    lassign [dict get $rows p] gates strips
    set p_row [shifted $shift 0 {logic_row_cell p $gates $strips $outputs $w_p $l $buses $ring_width $ring_pitch}]
    foreach key {inner outer} {
        lassign [dict get $p_row $key] x1 y1 x2 y2
        dict set p_row $key [list [expr {$x1 + $shift}] $y1 [expr {$x2 + $shift}] $y2]
    }

    # BUSES
    # Signal buses run through both rings. The rail stops on each ring's
    # outer side, where a via ties it to the ring.
    set left 0
    set right [expr {$shift + [dict get $p_row end]}]
    lassign [dict get $n_row inner] n_x1
    lassign [dict get $p_row inner] p_x1 p_y1 p_x2
    set n_ring [expr {$n_x1 - $ring_width}]
    set p_ring [expr {$p_x2 + $ring_width}]
    set jumpers {}
    if {"Q" in $outputs} {
        dict set jumpers Q [expr {$n_ring - $logic_jumper_gap}]
        dict set jumpers QB [expr {$p_ring + $logic_jumper_gap}]
    }
    dict for {net bus} $buses {
        lassign $bus layer low high
        set net [lindex [split $net .] 0]
        if {$net eq "RAIL"} continue
        set bus_left $left
        set bus_right $right
        if {[dict exists $jumpers $net]} {
            set x [dict get $jumpers $net]
            set bus_left [expr {min($bus_left, $x - 200)}]
            set bus_right [expr {max($bus_right, $x + 200)}]
        }
        paint m2 $bus_left $low $bus_right $high
    }
    set rail [dict get $buses RAIL]
    lassign $rail layer rail_low rail_high
    set half_ring [expr {$ring_width / 2}]
    paint m2 $n_ring $rail_low [dict get $n_row end] $rail_high
    logic_via [expr {$n_ring + $half_ring}] $rail
    paint m2 $shift $rail_low $p_ring $rail_high
    logic_via [expr {$p_ring - $half_ring}] $rail

    # JUMPERS
    # Each latch output climbs in metal 1 outside a ring to its gate track
    dict for {net x} $jumpers {
        set low_bus [dict get $buses $net]
        set high_bus [dict get $buses $net.gate]
        paint m1 [expr {$x - 160}] [lindex $low_bus 1] [expr {$x + 160}] [lindex $high_bus 2]
        logic_via $x $low_bus
        logic_via $x $high_bus
    }

    # PORTS
    set middle [expr {(($left + $right) / 2 / 5) * 5}]
    set ports {}
    foreach net [concat [dict get $unit inputs] $outputs] {
        lassign [dict get $buses $net] layer low high
        port $net m2 [expr {$middle - 100}] $low [expr {$middle + 100}] $high
        lappend ports $net
    }
    foreach row [list $p_row $n_row] {
        lassign [dict get $row inner] x1 y1 x2 y2
        set centre [expr {(($x1 + $x2) / 2 / 5) * 5}]
        set net [dict get $row ring_net]
        port $net m1 [expr {$centre - 100}] [expr {$y1 - $ring_width}] [expr {$centre + 100}] $y1
        lappend ports $net
    }
    save_cell $name $folder

    # SUBCIRCUIT
    # one line per finger, drain on the left strip
    set lines {}
    foreach type {n p} {
        lassign [dict get $rows $type] gates strips
        set body [expr {$type eq "n" ? "VSS" : "VDD"}]
        set w [expr {$type eq "n" ? $w_n : $w_p}]
        set suffix [string toupper $type]
        set index 0
        foreach gate $gates {
            set left_net [lindex $strips $index]
            set right_net [lindex $strips [expr {$index + 1}]]
            incr index
            lappend lines [mos_line M$suffix$index $left_net $gate $right_net $body $type $w $l]
        }
    }
    if {$ports ne [dict get $unit ports]} {
        error "$function: ports '$ports' differ from '[dict get $unit ports]'"
    }
    write_subckt [file join $folder schematic] $name $ports $lines
    return $values
}

proc kiesel::inverter {parameters} {
    return [logic_cell inverter $parameters]
}

proc kiesel::nand2 {parameters} {
    return [logic_cell nand2 $parameters]
}

proc kiesel::nor2 {parameters} {
    return [logic_cell nor2 $parameters]
}

proc kiesel::sr_latch {parameters} {
    return [logic_cell sr_latch $parameters]
}
