namespace eval kiesel {
    variable guard_ring_schema {
        {name     name   {}       {}}
        {box      box    {}       {1.0}}
        {tap      choice p        {p n}}
        {net      name   VSS      {}}
        {width    length 0.5      {0.41 5.0}}
        {pitch    length 0.5      {0.36 5.0}}
        {folder   path   build    {}}
    }
    variable well_enclosure 400
}

# DRAW INTO THE OPEN CELL
# box is the inner edge in nm; returns the outer edge of tap and well
proc kiesel::draw_guard_ring {box tap net width pitch} {
    variable well_enclosure
    lassign $box x1 y1 x2 y2
    set layer [layers [expr {$tap eq "p" ? "n" : "p"}]]
    set tap_layer [dict get $layer tap]
    set cut_layer [dict get $layer tap_contact]
    set outer [list [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] [expr {$y2 + $width}]]
    lassign $outer ox1 oy1 ox2 oy2

    set sides [list \
        [list $ox1 $oy1 $ox2 $y1] \
        [list $ox1 $y2 $ox2 $oy2] \
        [list $ox1 $y1 $x1 $y2] \
        [list $x2 $y1 $ox2 $y2]]

    if {$tap eq "n"} {
        paint nwell [expr {$ox1 - $well_enclosure}] [expr {$oy1 - $well_enclosure}] \
            [expr {$ox2 + $well_enclosure}] [expr {$oy2 + $well_enclosure}]
    }
    foreach side $sides {
        paint $tap_layer {*}$side
        paint li {*}$side
        paint m1 {*}$side
    }

    # cuts at the pitch, corners on the horizontal sides
    set half [expr {$width / 2}]
    set reach [expr {$half + 85}]
    set gap [expr {$pitch - 170}]
    set runs [list \
        [list [expr {$x1 - $reach}] [expr {$y1 - $half}] [expr {$x2 + $reach}] [expr {$y1 - $half}]] \
        [list [expr {$x1 - $reach}] [expr {$y2 + $half}] [expr {$x2 + $reach}] [expr {$y2 + $half}]] \
        [list [expr {$x1 - $half}] [expr {$y1 + $gap}] [expr {$x1 - $half}] [expr {$y2 - $gap}]] \
        [list [expr {$x2 + $half}] [expr {$y1 + $gap}] [expr {$x2 + $half}] [expr {$y2 - $gap}]]]
    foreach run $runs {
        lassign $run rx1 ry1 rx2 ry2
        if {$rx2 - $rx1 < 170 && $ry2 - $ry1 < 170} {
            continue
        }
        cut_row $cut_layer 170 $pitch {*}$run
        cut_row mcon 170 $pitch {*}$run
    }

    if {$tap eq "n"} {
        set outer [list [expr {$ox1 - $well_enclosure}] [expr {$oy1 - $well_enclosure}] \
            [expr {$ox2 + $well_enclosure}] [expr {$oy2 + $well_enclosure}]]
    }
    return $outer
}

# GUARD RING CELL
proc kiesel::guard_ring {parameters} {
    variable guard_ring_schema
    set values [resolve guard_ring $guard_ring_schema $parameters]
    dict with values {}
    lassign $box x1 y1 x2 y2
    if {($x2 - $x1) < 2 * $width || ($y2 - $y1) < 2 * $width} {
        fail guard_ring "parameter 'box' is smaller than twice the ring width"
    }

    new_cell $name
    draw_guard_ring $box $tap $net $width $pitch
    set middle [expr {(($x1 + $x2) / 2 / 5) * 5}]
    port $net m1 [expr {$middle - 100}] [expr {$y1 - $width}] [expr {$middle + 100}] $y1
    save_cell $name $folder
    write_subckt [file join $folder schematic] $name [list $net] {}
    return $values
}
