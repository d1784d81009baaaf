namespace eval kiesel {
    variable differential_route_schema {
        {name          name    {}     {}}
        {layer         choice  m2     {m1 m2 m3 m4}}
        {width         length  0.5    {0.14 3.0}}
        {spacing       length  0.5    {0.14 5.0}}
        {length        length  {}     {1.0 2000.0}}
        {bends         list    none   {}}
        {middle_shield choice  yes    {yes no}}
        {shield_width  length  0.5    {0.14 3.0}}
        {net           name    VSS    {}}
        {folder        path    build  {}}
    }

    # Shields reach the plane through one via strip each. The surround is
    # the shield's overlap of the via on its long sides.
    variable route_layers {
        m1 {plane li via mcon via_width 170 surround 30 min_width 140 min_spacing 140 marker rm1 model sky130_fd_pr__res_generic_m1}
        m2 {plane m1 via via1 via_width 260 surround 0  min_width 140 min_spacing 140 marker rm2 model sky130_fd_pr__res_generic_m2}
        m3 {plane m2 via via2 via_width 280 surround 25 min_width 300 min_spacing 300 marker rm3 model sky130_fd_pr__res_generic_m3}
        m4 {plane m3 via via3 via_width 320 surround 5  min_width 300 min_spacing 300 marker rm4 model sky130_fd_pr__res_generic_m4}
    }
    variable route_rules {
        plane_overhang   1000
        straight_minimum 1000
        fold_clearance   1000
        via_inset         200
        segment_maximum  2000000
        turn_maximum       64
    }
}

proc kiesel::route_rule {name} {
    variable route_rules
    return [dict get $route_rules $name]
}

# BENDS
# Returns a list of {turn length_nm}
proc kiesel::check_bends {bends} {
    if {$bends eq "none"} {
        return {}
    }
    if {[llength $bends] > [route_rule turn_maximum]} {
        fail differential_route "parameter 'bends' has [llength $bends] turns, more than [route_rule turn_maximum]"
    }
    set checked {}
    foreach bend $bends {
        if {[llength $bend] != 2} {
            fail differential_route "parameter 'bends' entry '$bend' is not {turn length}"
        }
        lassign $bend turn length
        if {$turn ni {left right}} {
            fail differential_route "parameter 'bends' entry '$bend' turns '$turn', not left or right"
        }
        set nm [to_nm differential_route bends $length]
        if {$nm > [route_rule segment_maximum]} {
            fail differential_route "parameter 'bends' entry '$bend' is longer than [expr {[route_rule segment_maximum] / 1000}] um"
        }
        lappend checked [list $turn $nm]
    }

    # A leg on the inside of a left turn is on the outside of a right turn.
    set lefts [llength [lsearch -all -index 0 $checked left]]
    set rights [expr {[llength $checked] - $lefts}]
    if {$lefts != $rights} {
        fail differential_route "parameter 'bends' turns left $lefts and right $rights times, so the legs would differ in length and corners"
    }
    return $checked
}

# CENTRELINE
# Segments are {x y dx dy length}: start vertex, unit direction, length in nm
proc kiesel::route_segments {length bends} {
    set segments [list [list 0 0 1 0 $length]]
    set turns {}
    foreach bend $bends {
        lassign $bend turn next
        lassign [lindex $segments end] x y dx dy run
        set x [expr {$x + $dx * $run}]
        set y [expr {$y + $dy * $run}]
        if {$turn eq "left"} {
            lassign [list [expr {-$dy}] $dx] dx dy
        } else {
            lassign [list $dy [expr {-$dx}]] dx dy
        }
        lappend segments [list $x $y $dx $dy $next]
        lappend turns $turn
    }
    return [list $segments $turns]
}

# A box in the frame of one segment: t along it from its start vertex, u to
# the left of the direction of travel
proc kiesel::segment_box {segment t1 t2 u1 u2} {
    lassign $segment x y dx dy
    set nx [expr {-$dy}]
    set ny $dx
    set x1 [expr {$x + $t1 * $dx + $u1 * $nx}]
    set y1 [expr {$y + $t1 * $dy + $u1 * $ny}]
    set x2 [expr {$x + $t2 * $dx + $u2 * $nx}]
    set y2 [expr {$y + $t2 * $dy + $u2 * $ny}]
    return [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# Along-segment span of a lane with edges low and high: the drawn span,
# which covers the corner squares, and the straight span between them
proc kiesel::lane_span {segments turns index low high start_reach end_reach} {
    set run [lindex $segments $index 4]
    if {$index == 0} {
        set drawn_start [expr {-$start_reach}]
        set straight_start 0
    } elseif {[lindex $turns $index-1] eq "left"} {
        set drawn_start $low
        set straight_start $high
    } else {
        set drawn_start [expr {-$high}]
        set straight_start [expr {-$low}]
    }
    if {$index == [llength $segments] - 1} {
        set drawn_end [expr {$run + $end_reach}]
        set straight_end $run
    } elseif {[lindex $turns $index] eq "left"} {
        set drawn_end [expr {$run - $low}]
        set straight_end [expr {$run - $high}]
    } else {
        set drawn_end [expr {$run + $high}]
        set straight_end [expr {$run + $low}]
    }
    return [list $drawn_start $drawn_end $straight_start $straight_end]
}

proc kiesel::lane_boxes {segments turns low high {reach 0}} {
    set boxes {}
    for {set index 0} {$index < [llength $segments]} {incr index} {
        lassign [lane_span $segments $turns $index $low $high $reach $reach] t1 t2
        lappend boxes [segment_box [lindex $segments $index] $t1 $t2 $low $high]
    }
    return $boxes
}

# Centreline length of a lane, in nm
proc kiesel::lane_length {segments turns low high} {
    set total 0
    for {set index 0} {$index < [llength $segments]} {incr index} {
        lassign [lane_span $segments $turns $index $low $high 0 0] t1 t2 s1 s2
        set total [expr {$total + ($s2 + $t2) / 2.0 - ($s1 + $t1) / 2.0}]
    }
    return $total
}

# LANES
# Edges across the route, from the right of the direction of travel. The
# reference line sits at the middle, rounded down to the grid.
proc kiesel::route_lanes {width spacing shield_width middle_shield} {
    set stack [list shield $shield_width {} $spacing N $width {} $spacing]
    if {$middle_shield eq "yes"} {
        lappend stack shield $shield_width {} $spacing
    }
    lappend stack P $width {} $spacing shield $shield_width
    set total 0
    foreach {lane size} $stack {
        incr total $size
    }
    set offset [expr {-($total / 2 / 5) * 5}]
    set lanes {}
    set edge $offset
    foreach {lane size} $stack {
        if {$lane ne ""} {
            lappend lanes [list $lane $edge [expr {$edge + $size}]]
        }
        incr edge $size
    }
    return $lanes
}

proc kiesel::boxes_overlap {a b clearance} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 - $clearance < $bx2 && $bx1 - $clearance < $ax2 &&
                  $ay1 - $clearance < $by2 && $by1 - $clearance < $ay2}]
}

# DIFFERENTIAL ROUTE CELL
# Legs P and N run between shields on the net, over a plane of the layer
# below that the shields reach through via strips. The legs keep their
# sides through every turn, so each one is inner at half of the corners.
# A short piece of each leg carries the kit's metal resistor marker, so
# that LVS sees a resistor from P1 to P2 and from N1 to N2.

proc kiesel::differential_route {parameters} {
    variable differential_route_schema
    variable route_layers
    set values [resolve differential_route $differential_route_schema $parameters]
    dict with values {}
    set rules [dict get $route_layers $layer]

    # LAYER LIMITS
    foreach {key rule} {width min_width spacing min_spacing} {
        set value [set $key]
        if {$value < [dict get $rules $rule]} {
            fail differential_route "parameter '$key' is [expr {$value / 1000.0}] um, below the [expr {[dict get $rules $rule] / 1000.0}] um that $layer needs"
        }
    }
    set shield_minimum [expr {max([dict get $rules via_width] + 2 * [dict get $rules surround], [dict get $rules min_width])}]
    if {$shield_width < $shield_minimum} {
        fail differential_route "parameter 'shield_width' is [expr {$shield_width / 1000.0}] um, below the [expr {$shield_minimum / 1000.0}] um that the [dict get $rules via] strip on $layer needs"
    }
    if {$net in {P1 P2 N1 N2}} {
        fail differential_route "parameter 'net' is '$net', a port of a leg"
    }

    # PATH
    set bends [check_bends $bends]
    lassign [route_segments $length $bends] segments turns
    set lanes [route_lanes $width $spacing $shield_width $middle_shield]
    set right [lindex $lanes 0 1]
    set left [lindex $lanes end 2]
    set half [expr {max(-$right, $left)}]
    set straight [route_rule straight_minimum]
    set last [expr {[llength $segments] - 1}]
    if {$last > 0 && $length < $half + $straight} {
        fail differential_route "parameter 'length' is [expr {$length / 1000.0}] um, shorter than the [expr {($half + $straight) / 1000.0}] um that the first turn needs"
    }
    for {set index 1} {$index <= $last} {incr index} {
        set run [lindex $segments $index 4]
        set need [expr {$index == $last ? $half + $straight : 2 * $half + $straight}]
        if {$run < $need} {
            fail differential_route "parameter 'bends' entry $index is [expr {$run / 1000.0}] um, shorter than the [expr {$need / 1000.0}] um that its turns need"
        }
    }
    set overhang [route_rule plane_overhang]
    set plane_boxes [lane_boxes $segments $turns $right $left $overhang]
    set clearance [route_rule fold_clearance]
    for {set first 0} {$first < [llength $plane_boxes]} {incr first} {
        for {set second [expr {$first + 2}]} {$second < [llength $plane_boxes]} {incr second} {
            if {[boxes_overlap [lindex $plane_boxes $first] [lindex $plane_boxes $second] $clearance]} {
                fail differential_route "parameter 'bends' folds the route onto itself: segments $first and $second come within [expr {$clearance / 1000.0}] um"
            }
        }
    }

    # LEG LENGTHS
    # Balanced turns make them equal, so a difference is a fault of this proc.
    set lengths {}
    foreach lane $lanes {
        lassign $lane kind low high
        if {$kind in {P N}} {
            dict set lengths $kind [lane_length $segments $turns $low $high]
        }
    }
    if {[dict get $lengths P] != [dict get $lengths N]} {
        error "differential_route: legs of [dict get $lengths P] and [dict get $lengths N] nm"
    }

    # DRAWING
    new_cell $name
    foreach box $plane_boxes {
        paint [dict get $rules plane] {*}$box
    }
    foreach lane $lanes {
        lassign $lane kind low high
        foreach box [lane_boxes $segments $turns $low $high] {
            paint $layer {*}$box
        }
    }

    # via strips on the straight part of every shield segment
    set via [dict get $rules via]
    set via_width [dict get $rules via_width]
    set inset [route_rule via_inset]
    foreach lane $lanes {
        lassign $lane kind low high
        if {$kind ne "shield"} continue
        set side [expr {(($high - $low - $via_width) / 2 / 5) * 5}]
        for {set index 0} {$index <= $last} {incr index} {
            lassign [lane_span $segments $turns $index $low $high 0 0] t1 t2 s1 s2
            set s1 [expr {$s1 + $inset}]
            set s2 [expr {$s2 - $inset}]
            if {$s2 - $s1 < $via_width} continue
            paint $via {*}[segment_box [lindex $segments $index] $s1 $s2 \
                [expr {$low + $side}] [expr {$low + $side + $via_width}]]
        }
    }

    # LINKS
    # Magic gives each marked piece a node of its own, and the piece's
    # capacitance goes to that node and not to the leg. The piece is kept one
    # minimum width long and placed side by side in both legs, in the middle
    # of the longest straight span.
    set link [dict get $rules min_width]
    set best -1
    for {set index 0} {$index <= $last} {incr index} {
        set run [lindex $segments $index 4]
        set s1 [expr {$index == 0 ? 0 : $half}]
        set s2 [expr {$index == $last ? $run : $run - $half}]
        if {$s2 - $s1 > $best} {
            set best [expr {$s2 - $s1}]
            set link_segment $index
            set link_start [expr {(($s1 + $s2 - $link) / 2 / 5) * 5}]
        }
    }
    foreach lane $lanes {
        lassign $lane kind low high
        if {$kind in {P N}} {
            paint [dict get $rules marker] {*}[segment_box [lindex $segments $link_segment] \
                $link_start [expr {$link_start + $link}] $low $high]
        }
    }

    # PORTS
    set end_run [lindex $segments $last 4]
    foreach leg {P N} {
        set lane [lsearch -inline -index 0 $lanes $leg]
        lassign $lane kind low high
        port ${leg}1 $layer {*}[segment_box [lindex $segments 0] 0 $link $low $high]
        port ${leg}2 $layer {*}[segment_box [lindex $segments $last] [expr {$end_run - $link}] $end_run $low $high]
    }
    lassign [lindex $lanes end] kind low high
    port $net $layer {*}[segment_box [lindex $segments 0] 0 $link $low $high]
    save_cell $name $folder

    # SUBCIRCUIT
    set model [dict get $rules model]
    set width_um [format %g [expr {$width / 1000.0}]]
    set link_um [format %g [expr {$link / 1000.0}]]
    set lines [list \
        "RP P1 P2 $model W=$width_um L=$link_um" \
        "RN N1 N2 $model W=$width_um L=$link_um"]
    write_subckt [file join $folder schematic] $name [list P1 P2 N1 N2 $net] $lines
    return [dict merge $values [dict create bends $bends leg_length [dict get $lengths P]]]
}
