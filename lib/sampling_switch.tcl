namespace eval kiesel {
    # Buses wider than 1 um or a ring wider than 2 um would put the middle of a
    # 20 um finger more than 15 um from the ring's cuts (latch-up rules LU.2, LU.3).
    variable sampling_switch_schema {
        {name        name    {}       {}}
        {form        choice  cmos     {cmos nmos pmos}}
        {w           length  {}       {0.42 20.0}}
        {l           length  0.5      {0.5 20.0}}
        {fingers     integer {}       {2 400}}
        {p_fingers   integer {}       {2 400}}
        {bus_width   length  0.5      {0.32 1.0}}
        {ring_width  length  0.5      {0.41 2.0}}
        {ring_pitch  length  0.5      {0.36 5.0}}
        {folder      path    build    {}}
    }
    variable switch_bus_gap 300
    variable switch_ring_clearance 500
    variable switch_well_gap 1000   ;# NMOS ring to n-well, at least 0.36 um for diff/tap.20
}

# Device types of each form, the NMOS first
proc kiesel::switch_devices {form} {
    return [dict get {cmos {n p} nmos {n} pmos {p}} $form]
}

proc kiesel::switch_finger_key {type} {
    return [expr {$type eq "n" ? "fingers" : "p_fingers"}]
}

# Gate and strip nets of one row. The main device has OUT strips at both
# ends, so that the dummy fingers beyond them sit wholly on OUT.
proc kiesel::switch_row_nets {main_gate dummy_gate fingers} {
    set dummies [expr {$fingers / 2}]
    set left [expr {$dummies / 2}]
    set right [expr {$dummies - $left}]
    set gates [concat [lrepeat $left $dummy_gate] [lrepeat $fingers $main_gate] [lrepeat $right $dummy_gate]]
    set strips [lrepeat $left OUT]
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend strips [expr {$index % 2 == 0 ? "OUT" : "IN"}]
    }
    lappend strips {*}[lrepeat $right OUT]
    return [list $gates $strips]
}

# One device row in its own guard ring, drawn at the origin. Returns the
# row end and the outer edge of the ring, or of its well for an n ring.
proc kiesel::switch_row {type fingers w l buses ring_width ring_pitch} {
    variable switch_ring_clearance
    if {$type eq "n"} {
        lassign {CK CKB p VSS} main_gate dummy_gate tap ring_net
    } else {
        lassign {CKB CK n VDD} main_gate dummy_gate tap ring_net
    }
    lassign [switch_row_nets $main_gate $dummy_gate $fingers] gates strips
    set row [finger_row $type $l $w $gates $strips $buses]
    set end [dict get $row end]

    set top [lindex [dict get $buses CKB] 2]
    set bottom [lindex [dict get $buses IN] 1]
    set inner [list -$switch_ring_clearance [expr {$bottom - $switch_ring_clearance}] \
        [expr {$end + $switch_ring_clearance}] [expr {$top + $switch_ring_clearance}]]
    set outer [draw_guard_ring $inner $tap $ring_net $ring_width $ring_pitch]
    return [dict create end $end inner $inner outer $outer ring_net $ring_net]
}

# SAMPLING SWITCH CELL
proc kiesel::sampling_switch {parameters} {
    variable sampling_switch_schema
    variable switch_bus_gap
    variable switch_ring_clearance
    variable switch_well_gap

    # the schema holds the finger counts of the form's own devices only
    if {[llength $parameters] % 2 != 0} {
        fail sampling_switch "parameters '$parameters' are not key and value pairs"
    }
    set form cmos
    if {[dict exists $parameters form]} {
        set form [check_value sampling_switch form choice [dict get $parameters form] {cmos nmos pmos}]
    }
    set devices [switch_devices $form]
    set schema {}
    foreach entry $sampling_switch_schema {
        set key [lindex $entry 0]
        if {$key in {fingers p_fingers} && [lsearch -exact [lmap type $devices {switch_finger_key $type}] $key] < 0} {
            if {[dict exists $parameters $key]} {
                set device [expr {$key eq "fingers" ? "an NMOS" : "a PMOS"}]
                fail sampling_switch "parameter '$key' sizes $device, and form $form has none"
            }
            continue
        }
        lappend schema $entry
    }
    set values [resolve sampling_switch $schema $parameters]
    dict with values {}
    foreach type $devices {
        set key [switch_finger_key $type]
        set count [dict get $values $key]
        if {$count % 2 != 0} {
            fail sampling_switch "parameter '$key' is $count, not even, so the dummy can't be exactly half"
        }
    }

    # bus tracks, clocks above the rows and OUT nearest below
    set buses [lindex [row_buses $w $bus_width $switch_bus_gap {CK CKB} {OUT IN}] 0]

    # the PMOS row sits right of the NMOS ring, its well a gap away
    new_cell $name
    set rows {}
    set shift 0
    if {"n" in $devices} {
        dict set rows n [switch_row n $fingers $w $l $buses $ring_width $ring_pitch]
        dict set rows n start 0
        set shift [expr {[lindex [dict get $rows n outer] 2] + $switch_well_gap}]
    }
    if {"p" in $devices} {
        variable well_enclosure
        if {$shift > 0} {
            set shift [expr {$shift + $switch_ring_clearance + $ring_width + $well_enclosure}]
        }
        set row [shifted $shift 0 {switch_row p $p_fingers $w $l $buses $ring_width $ring_pitch}]
        foreach key {inner outer} {
            lassign [dict get $row $key] x1 y1 x2 y2
            dict set row $key [list [expr {$x1 + $shift}] $y1 [expr {$x2 + $shift}] $y2]
        }
        dict set row start $shift
        dict set rows p $row
    }

    # buses through both rings
    set first [lindex $devices 0]
    set last [lindex $devices end]
    set bus_left [dict get $rows $first start]
    set bus_right [expr {[dict get $rows $last start] + [dict get $rows $last end]}]
    dict for {net bus} $buses {
        lassign $bus layer low high
        paint m2 $bus_left $low $bus_right $high
    }

    # PORTS
    # Signal ports sit halfway along the buses, so that neither row's
    # current crosses the whole cell in a metal 2 bus.
    set middle [expr {(($bus_left + $bus_right) / 2 / 5) * 5}]
    foreach net {IN OUT CK CKB} {
        lassign [dict get $buses $net] layer low high
        port $net m2 [expr {$middle - 100}] $low [expr {$middle + 100}] $high
    }
    set ports {IN OUT CK CKB}
    foreach type {p n} {
        if {$type ni $devices} continue
        lassign [dict get $rows $type inner] x1 y1 x2 y2
        set centre [expr {(($x1 + $x2) / 2 / 5) * 5}]
        set net [dict get $rows $type ring_net]
        port $net m1 [expr {$centre - 100}] [expr {$y1 - $ring_width}] [expr {$centre + 100}] $y1
        lappend ports $net
    }
    save_cell $name $folder

    # SUBCIRCUIT
    set lines {}
    foreach type $devices {
        set fingers [dict get $values [switch_finger_key $type]]
        set suffix [string toupper $type]
        lassign [expr {$type eq "n" ? {CK CKB VSS} : {CKB CK VDD}}] main_gate dummy_gate body
        for {set index 1} {$index <= $fingers} {incr index} {
            lappend lines [mos_line M$suffix$index IN $main_gate OUT $body $type $w $l]
        }
        for {set index 1} {$index <= $fingers / 2} {incr index} {
            lappend lines [mos_line D$suffix$index OUT $dummy_gate OUT $body $type $w $l]
        }
    }
    write_subckt [file join $folder schematic] $name $ports $lines
    return $values
}
