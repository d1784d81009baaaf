namespace eval kiesel {
    variable differential_pair_schema {
        {name        name   {}        {}}
        {type        choice n         {n p}}
        {w           length {}        {0.42 20.0}}
        {l           length {}        {0.5 20.0}}
        {fingers     integer {}       {1 400}}
        {pattern     choice AABBBBAA  {AABBBBAA ABBA}}
        {bus_width   length 0.5       {0.32 5.0}}
        {ring_width  length 0.5       {0.41 5.0}}
        {ring_pitch  length 0.5       {0.36 5.0}}
        {ring_net    name   auto      {}}
        {folder      path   build     {}}
    }
    variable bus_gap 300
    variable ring_clearance 500
}

# Gate order of the row from the pattern's repeated unit
proc kiesel::pair_order {pattern fingers} {
    set unit [split $pattern ""]
    set per_unit [llength [lsearch -all $unit A]]
    if {$fingers % $per_unit != 0} {
        fail differential_pair "parameter 'fingers' is $fingers, which pattern $pattern can't use (a multiple of $per_unit)"
    }
    set order {}
    for {set repeat 0} {$repeat < $fingers / $per_unit} {incr repeat} {
        lappend order {*}$unit
    }
    return $order
}

# Strip nets so that neighbouring devices share a source strip
proc kiesel::pair_strips {order} {
    set first_run 0
    foreach device $order {
        if {$device ne [lindex $order 0]} break
        incr first_run
    }
    set current [expr {$first_run % 2 == 0 ? "S" : "D[lindex $order 0]"}]
    set strips [list $current]
    set previous [lindex $order 0]
    foreach device $order {
        if {$device ne $previous && $current ne "S"} {
            fail differential_pair "pattern leaves devices $previous and $device without a shared source"
        }
        set current [expr {$current eq "S" ? "D$device" : "S"}]
        lappend strips $current
        set previous $device
    }
    return $strips
}

# DIFFERENTIAL PAIR CELL
proc kiesel::differential_pair {parameters} {
    variable differential_pair_schema
    variable bus_gap
    variable ring_clearance
    set values [resolve differential_pair $differential_pair_schema $parameters]
    dict with values {}
    if {$ring_net eq "auto"} {
        set ring_net [expr {$type eq "n" ? "VSS" : "VDD"}]
        dict set values ring_net $ring_net
    }
    if {$ring_net in {DA DB GA GB S}} {
        fail differential_pair "parameter 'ring_net' is '$ring_net', a net of the pair"
    }

    set order [pair_order $pattern $fingers]
    set strips [pair_strips $order]
    set end_left [lindex $strips 0]
    set end_right [lindex $strips end]
    set gates [concat [list $ring_net] [lmap device $order {string cat G $device}] [list $ring_net]]
    set strips [concat [list $end_left] $strips [list $end_right]]

    # bus tracks, sources nearest the row
    lassign [row_buses $w $bus_width $bus_gap {GA GB} {S DA DB}] buses top bottom
    set pitch [expr {$l + [rule strip_width]}]
    set end [expr {[llength $gates] * $pitch + [rule strip_width]}]
    set inner [list -$ring_clearance \
        [expr {$bottom - $ring_clearance}] \
        [expr {$end + $ring_clearance}] \
        [expr {$top + $ring_clearance}]]
    set ring_top [lindex $inner 3]
    dict set buses $ring_net [list m1 $ring_top [expr {$ring_top + $ring_width}]]

    new_cell $name
    set row [finger_row $type $l $w $gates $strips $buses]
    draw_guard_ring $inner [expr {$type eq "n" ? "p" : "n"}] $ring_net $ring_width $ring_pitch
    foreach net {DA DB GA GB S} {
        lassign [dict get $buses $net] layer low high
        paint m2 0 $low $end $high
    }

    # PORTS
    set middle [expr {($end / 2 / 5) * 5}]
    foreach net {DA DB GA GB S} {
        lassign [dict get $buses $net] layer low high
        port $net m2 [expr {$middle - 100}] $low [expr {$middle + 100}] $high
    }
    lassign $inner x1 y1 x2 y2
    port $ring_net m1 [expr {$middle - 100}] [expr {$y1 - $ring_width}] [expr {$middle + 100}] $y1
    save_cell $name $folder

    # SUBCIRCUIT
    set lines {}
    for {set index 1} {$index < [llength $gates] - 1} {incr index} {
        set gate [lindex $gates $index]
        set device [string index $gate 1]
        set left [lindex $strips $index]
        set right [lindex $strips $index+1]
        set drain [expr {$left eq "S" ? $right : $left}]
        lappend lines [mos_line M$device$index $drain $gate S $ring_net $type $w $l]
    }
    lappend lines [mos_line DUMMY1 $end_left $ring_net $end_left $ring_net $type $w $l]
    lappend lines [mos_line DUMMY2 $end_right $ring_net $end_right $ring_net $type $w $l]
    write_subckt [file join $folder schematic] $name [list DA DB GA GB S $ring_net] $lines
    return $values
}
