namespace eval kiesel {
    variable capacitor_array_schema {
        {name     name    {}     {}}
        {banks    list    {}     {}}
        {unit     length  8.0    {2.0 30.0}}
        {columns  integer 0      {0 64}}
        {dummy    name    VSS    {}}
        {folder   path    build  {}}
    }
    variable capacitor_rules {
        plate_margin     200
        plate_gap       1600
        contact_inset    600
        track_width      500
        track_pitch     1000
        channel_top     1000
        channel_bottom  1600
        tab_width       1000
        top_track_width 1600
        top_track_pitch 3200
        via4            1180
        top_via_gap      100
        strap_clearance 2000
        bottom_strap     500
        bottom_strap_pitch 1000
        top_strap       1200
        top_strap_pitch 2000
        shield_overhang 1000
        shield_left     1000
        shield_right    1000
        shield_hole     1100
        pad              500
    }
}

proc kiesel::capacitor_rule {name} {
    variable capacitor_rules
    return [dict get $capacitor_rules $name]
}

# BANKS
# Each bank is {name count top bottom}; returns the checked list
proc kiesel::check_banks {banks dummy} {
    if {[llength $banks] < 1} {
        fail capacitor_array "parameter 'banks' is empty"
    }
    set names {}
    set bottoms {}
    set odd 0
    foreach bank $banks {
        if {[llength $bank] != 4} {
            fail capacitor_array "parameter 'banks' entry '$bank' is not {name count top bottom}"
        }
        lassign $bank name count top bottom
        foreach net [list $name $top $bottom] {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
                fail capacitor_array "parameter 'banks' entry '$bank' has '$net', not a name"
            }
        }
        if {![string is integer -strict $count] || $count < 1 || $count > 512} {
            fail capacitor_array "parameter 'banks' entry '$bank' has count '$count', not 1 to 512"
        }
        if {$name in $names} {
            fail capacitor_array "parameter 'banks' names bank $name twice"
        }
        if {$bottom in $bottoms} {
            fail capacitor_array "parameter 'banks' gives bottom net $bottom to two banks"
        }
        lappend names $name
        lappend bottoms $bottom
        if {$count % 2} {
            incr odd
        }
    }
    foreach bank $banks {
        lassign $bank name count top bottom
        if {$top in $bottoms || $top eq $dummy || $bottom eq $dummy} {
            fail capacitor_array "parameter 'banks' entry '$bank' shares a net with a bottom plate or the dummies"
        }
    }
    if {$odd > 1} {
        fail capacitor_array "parameter 'banks' has $odd banks of odd count, at most one can take the centre"
    }
    return $banks
}

# PLACEMENT
# Positions mirrored through the centre form pairs and go to one bank, so
# every bank's centroid is the centre of the array in both directions.
proc kiesel::place_units {banks columns} {
    set total 0
    set odd ""
    foreach bank $banks {
        incr total [lindex $bank 1]
        if {[lindex $bank 1] % 2} {
            set odd [lindex $bank 0]
        }
    }
    if {$columns == 0} {
        set columns [expr {int(ceil(sqrt($total * 2.0)))}]
        if {$odd ne "" && $columns % 2 == 0} {
            incr columns
        }
    }
    if {$odd ne "" && $columns % 2 == 0} {
        fail capacitor_array "parameter 'columns' is $columns, but bank $odd has an odd count and needs the centre of an odd grid"
    }
    set rows [expr {int(ceil(double($total) / $columns))}]
    if {$odd ne "" && $rows % 2 == 0} {
        incr rows
    }

    # pairs nearest the centre first
    set pairs {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set mirror_row [expr {$rows - 1 - $row}]
            set mirror_column [expr {$columns - 1 - $column}]
            set index [expr {$row * $columns + $column}]
            set mirror [expr {$mirror_row * $columns + $mirror_column}]
            if {$index > $mirror} continue
            set distance [expr {hypot($row - ($rows - 1) / 2.0, $column - ($columns - 1) / 2.0)}]
            lappend pairs [list $distance $index $mirror]
        }
    }
    set pairs [lsort -real -index 0 [lsort -integer -index 1 $pairs]]

    set grid [lrepeat [expr {$rows * $columns}] ""]
    # larger banks first, so that the centre goes where one unit counts least
    set banks [lsort -integer -decreasing -index 1 $banks]
    set need {}
    foreach bank $banks {
        dict set need [lindex $bank 0] [expr {[lindex $bank 1] / 2}]
        dict set share [lindex $bank 0] [expr {max([lindex $bank 1] / 2, 1)}]
    }
    foreach pair $pairs {
        lassign $pair distance index mirror
        if {$index == $mirror} {
            lset grid $index [expr {$odd ne "" ? $odd : ""}]
            continue
        }
        # fewest neighbours of the same bank first, then the bank furthest behind its share
        set best ""
        set best_key {}
        foreach bank $banks {
            set name [lindex $bank 0]
            if {[dict get $need $name] == 0} continue
            set touching 0
            foreach place [list $index $mirror] {
                set row [expr {$place / $columns}]
                set column [expr {$place % $columns}]
                foreach {step_row step_column} {-1 0 1 0 0 -1 0 1} {
                    set near_row [expr {$row + $step_row}]
                    set near_column [expr {$column + $step_column}]
                    if {$near_row < 0 || $near_row >= $rows || $near_column < 0 || $near_column >= $columns} continue
                    if {[lindex $grid [expr {$near_row * $columns + $near_column}]] eq $name} {
                        incr touching
                    }
                }
            }
            set left [expr {double([dict get $need $name]) / [dict get $share $name]}]
            set key [list $touching [expr {-$left}]]
            if {$best eq "" || [lindex $key 0] < [lindex $best_key 0] ||
                ([lindex $key 0] == [lindex $best_key 0] && [lindex $key 1] < [lindex $best_key 1])} {
                set best $name
                set best_key $key
            }
        }
        if {$best ne ""} {
            dict incr need $best -1
        }
        lset grid $index $best
        lset grid $mirror $best
    }
    return [list $rows $columns $grid]
}

# UNIT
proc kiesel::draw_unit {x y unit top_contact} {
    set margin [capacitor_rule plate_margin]
    set inset [capacitor_rule contact_inset]
    paint m3 [expr {$x - $margin}] [expr {$y - $margin}] [expr {$x + $unit + $margin}] [expr {$y + $unit + $margin}]
    paint mimcap $x $y [expr {$x + $unit}] [expr {$y + $unit}]
    paint m4 $x $y [expr {$x + $unit}] [expr {$y + $unit}]
    if {$top_contact} {
        paint mimcc [expr {$x + $inset}] [expr {$y + $inset}] [expr {$x + $unit - $inset}] [expr {$y + $unit - $inset}]
    }
}

# CAPACITOR ARRAY CELL
# Units sit on a grid of rows. Below every row runs a channel with one
# metal 1 track per bottom net, and every unit's metal 3 tab crosses the
# whole channel, so each unit sees the same crossings whichever track it
# takes. Top plates reach metal 5 tracks laid over their row. Tracks end
# on vertical straps outside the array: metal 2 for bottom nets on the
# left, metal 4 for top nets on the right.

proc kiesel::capacitor_array {parameters} {
    variable capacitor_array_schema
    set values [resolve capacitor_array $capacitor_array_schema $parameters]
    dict with values {}
    set banks [check_banks $banks $dummy]

    set tops {}
    set bottoms {}
    foreach bank $banks {
        if {[lindex $bank 2] ni $tops} {
            lappend tops [lindex $bank 2]
        }
        lappend bottoms [lindex $bank 3]
    }
    lappend bottoms $dummy
    set top_pitch [capacitor_rule top_track_pitch]
    set top_width [capacitor_rule top_track_width]
    if {([llength $tops] - 1) * $top_pitch + [capacitor_rule via4] > $unit} {
        fail capacitor_array "parameter 'unit' is [expr {$unit / 1000.0}] um, too small for [llength $tops] top-plate tracks"
    }
    lassign [place_units $banks $columns] rows columns grid

    # dummy ring around the placed grid
    set rows_all [expr {$rows + 2}]
    set columns_all [expr {$columns + 2}]
    set margin [capacitor_rule plate_margin]
    set pitch_x [expr {$unit + 2 * $margin + [capacitor_rule plate_gap]}]
    set tracks $bottoms
    set channel [expr {[capacitor_rule channel_top] + [llength $tracks] * [capacitor_rule track_pitch] + [capacitor_rule channel_bottom]}]
    set pitch_y [expr {$unit + 2 * $margin + $channel}]
    set width_all [expr {$columns_all * $pitch_x - [capacitor_rule plate_gap]}]

    new_cell $name
    set bank_of {}
    foreach bank $banks {
        dict set bank_of [lindex $bank 0] $bank
    }

    # straps outside the array
    set left [expr {-$margin - [capacitor_rule strap_clearance]}]
    set right [expr {$width_all - $margin + [capacitor_rule strap_clearance]}]
    set array_bottom [expr {-$margin - $channel}]
    set array_top [expr {($rows_all - 1) * $pitch_y + $unit + $margin}]
    set strap_x {}
    set position $left
    foreach net [lreverse $bottoms] {
        set x2 $position
        set x1 [expr {$x2 - [capacitor_rule bottom_strap]}]
        paint m2 $x1 $array_bottom $x2 $array_top
        dict set strap_x $net [list $x1 $x2]
        set position [expr {$position - [capacitor_rule bottom_strap_pitch]}]
    }
    set position $right
    foreach net $tops {
        set x1 $position
        set x2 [expr {$x1 + [capacitor_rule top_strap]}]
        paint m4 $x1 $array_bottom $x2 $array_top
        dict set strap_x $net [list $x1 $x2]
        set position [expr {$position + [capacitor_rule top_strap_pitch]}]
    }

    # UNITS, TABS AND TRACKS
    set lines {}
    set count 0
    for {set row 0} {$row < $rows_all} {incr row} {
        set y [expr {$row * $pitch_y}]
        set channel_high [expr {$y - $margin - [capacitor_rule channel_top]}]

        # bottom tracks of this row's channel
        # Magic gives the top plates more coupling to the bank whose track
        # runs first, 0.07 fF on a bank of four units, so every other row
        # reverses the bank tracks. The dummy track stays last.
        set row_tracks $tracks
        if {$row % 2} {
            set row_tracks [concat [lreverse [lrange $tracks 0 end-1]] [list $dummy]]
        }
        set track_y {}
        set track_top $channel_high
        foreach net $row_tracks {
            set track_bottom [expr {$track_top - [capacitor_rule track_width]}]
            dict set track_y $net [list $track_bottom $track_top]
            lassign [dict get $strap_x $net] x1 x2
            paint m1 $x1 $track_bottom [expr {$width_all - $margin}] $track_top
            paint via1 [expr {($x1 + $x2) / 2 - 130}] [expr {($track_bottom + $track_top) / 2 - 130}] \
                [expr {($x1 + $x2) / 2 + 130}] [expr {($track_bottom + $track_top) / 2 + 130}]
            set track_top [expr {$track_top - [capacitor_rule track_pitch]}]
        }
        set tab_low [expr {$track_top + [capacitor_rule track_pitch] - [capacitor_rule track_width]}]

        # Metal 2 on the dummy net covers the tracks, so that the top plates
        # see no bank's track. A track shared by few units would otherwise
        # add a fixed fringe to its bank (1 % on a bank of two 5 um units).
        set shield_low [expr {$tab_low - [capacitor_rule shield_overhang]}]
        set shield_high [expr {$channel_high + [capacitor_rule shield_overhang]}]
        paint m2 [expr {-$margin - [capacitor_rule shield_left]}] $shield_low \
            [expr {$width_all - $margin + [capacitor_rule shield_right]}] $shield_high
        lassign [dict get $track_y $dummy] low high
        set shield_via [expr {-$margin - [capacitor_rule shield_left] / 2}]
        paint via1 [expr {$shield_via - 130}] [expr {($low + $high) / 2 - 130}] \
            [expr {$shield_via + 130}] [expr {($low + $high) / 2 + 130}]

        # top tracks over the row
        set top_y {}
        set span [expr {([llength $tops] - 1) * $top_pitch}]
        set centre [expr {$y + $unit / 2}]
        set track [expr {$centre + $span / 2}]
        foreach net $tops {
            set low [expr {$track - $top_width / 2}]
            set high [expr {$track + $top_width / 2}]
            dict set top_y $net [list $low $high]
            lassign [dict get $strap_x $net] x1 x2
            paint m5 -$margin $low [expr {$x2 + 200}] $high
            set half [expr {[capacitor_rule via4] / 2}]
            paint via4 [expr {($x1 + $x2) / 2 - $half}] [expr {$track - $half}] [expr {($x1 + $x2) / 2 + $half}] [expr {$track + $half}]
            set track [expr {$track - $top_pitch}]
        }

        for {set column 0} {$column < $columns_all} {incr column} {
            set x [expr {$column * $pitch_x}]
            set inner [expr {$row > 0 && $row < $rows_all - 1 && $column > 0 && $column < $columns_all - 1}]
            set bank ""
            if {$inner} {
                set bank [lindex $grid [expr {($row - 1) * $columns + $column - 1}]]
            }
            incr count
            set middle [expr {$x + $unit / 2}]
            set tab [capacitor_rule tab_width]
            paint m3 [expr {$middle - $tab / 2}] $tab_low [expr {$middle + $tab / 2}] $y

            if {$bank eq ""} {
                # dummy, both plates on the dummy net through a via3 in the tab
                draw_unit $x $y $unit 1
                set via_high [expr {$y - $margin - 200}]
                paint m4 [expr {$middle - $tab / 2}] [expr {$via_high - 520}] [expr {$middle + $tab / 2}] $y
                paint via3 [expr {$middle - 160}] [expr {$via_high - 320}] [expr {$middle + 160}] $via_high
                set top_net $dummy
                set bottom_net $dummy
            } else {
                lassign [dict get $bank_of $bank] bank_name bank_count top_net bottom_net
                draw_unit $x $y $unit 1
                # Magic replaces a capm contact under a via4, so the via4 stands
                # beside the contact, across the plate's right edge
                lassign [dict get $top_y $top_net] low high
                set track [expr {($low + $high) / 2}]
                set half [expr {[capacitor_rule via4] / 2}]
                set via_left [expr {$x + $unit - [capacitor_rule contact_inset] + [capacitor_rule top_via_gap]}]
                paint via4 $via_left [expr {$track - $half}] [expr {$via_left + [capacitor_rule via4]}] [expr {$track + $half}]
            }
            lassign [dict get $track_y $bottom_net] low high
            set centre [expr {($low + $high) / 2}]
            set hole [capacitor_rule shield_hole]
            set pad [capacitor_rule pad]
            erase_layer m2 [expr {$middle - $hole / 2}] [expr {$centre - $hole / 2}] [expr {$middle + $hole / 2}] [expr {$centre + $hole / 2}]
            paint m2 [expr {$middle - $pad / 2}] [expr {$centre - $pad / 2}] [expr {$middle + $pad / 2}] [expr {$centre + $pad / 2}]
            paint via2 [expr {$middle - 140}] [expr {$centre - 140}] [expr {$middle + 140}] [expr {$centre + 140}]
            paint via1 [expr {$middle - 130}] [expr {$centre - 130}] [expr {$middle + 130}] [expr {$centre + 130}]
            set unit_um [format %g [expr {$unit / 1000.0}]]
            lappend lines "XC$count $top_net $bottom_net sky130_fd_pr__cap_mim_m3_1 W=$unit_um L=$unit_um"
        }
    }

    # PORTS
    foreach net $bottoms {
        lassign [dict get $strap_x $net] x1 x2
        port $net m2 $x1 $array_bottom $x2 [expr {$array_bottom + 500}]
    }
    foreach net $tops {
        lassign [dict get $strap_x $net] x1 x2
        port $net m4 $x1 $array_bottom $x2 [expr {$array_bottom + 500}]
    }
    save_cell $name $folder
    write_subckt [file join $folder schematic] $name [concat $tops $bottoms] $lines
    return [dict merge $values [dict create rows $rows columns $columns grid $grid]]
}
