namespace eval kiesel {
    variable rules {
        strip_width       410
        contact           170
        contact_surround   60
        li_overhang        80
        m1_half           160
        poly_below        200
        gate_contact_gap  300
        gate_stub_gap     240
        via1              260
    }
}

proc kiesel::rule {name} {
    variable rules
    return [dict get $rules $name]
}

proc kiesel::layers {type} {
    return [dict get {
        n {diff mvndiff contact mvndc tap mvpsd tap_contact mvpsc}
        p {diff mvpdiff contact mvpdc tap mvnsd tap_contact mvnsc}
    } $type]
}

# Via from a metal 1 stub to a metal 2 bus, centred on both
proc kiesel::stub_via {x ylo yhi} {
    set half [expr {[rule via1] / 2}]
    set centre [expr {(($ylo + $yhi) / 2 / 5) * 5}]
    paint via1 [expr {$x - $half}] [expr {$centre - $half}] [expr {$x + $half}] [expr {$centre + $half}]
}

proc kiesel::bus_reach {buses net side} {
    lassign [dict get $buses $net] layer low high
    return [expr {$side eq "low" ? $low : $high}]
}

# Metal 2 tracks above a row of the given width (gates, nearest first) and
# below it (strips, nearest first). Returns the buses and the outer edges
# of the top and bottom tracks.
proc kiesel::row_buses {width bus_width gap above below} {
    set buses {}
    set top [expr {$width + 900}]
    foreach net $above {
        dict set buses $net [list m2 $top [expr {$top + $bus_width}]]
        set top [expr {$top + $bus_width + $gap}]
    }
    set bottom -600
    foreach net $below {
        dict set buses $net [list m2 [expr {$bottom - $bus_width}] $bottom]
        set bottom [expr {$bottom - $bus_width - $gap}]
    }
    return [list $buses [expr {$top - $gap}] [expr {$bottom + $gap}]]
}

# FINGER ROW
# Gates run vertically over one diffusion, and source and drain strips
# alternate between them. Every strip is strapped in li and metal 1 down
# to its bus, every gate has a poly contact above the row and a metal 1
# stub up to its bus.
# Gates and strips are lists of net names, with one more strip than gates.
# Buses map a net to {layer ylo yhi}; a strip whose net has no bus gets
# its contacts and li only. Metal 2 buses get a via from the
# stub, and metal 1 bands are simply overlapped.
proc kiesel::finger_row {type length width gates strips buses} {
    if {[llength $strips] != [llength $gates] + 1} {
        error "kiesel: [llength $gates] gates need [expr {[llength $gates] + 1}] strips"
    }
    set layer [layers $type]
    set strip [rule strip_width]
    set pitch [expr {$length + $strip}]
    set count [llength $gates]
    set end [expr {$count * $pitch + $strip}]
    set half_contact [expr {[rule contact] / 2}]
    set m1 [rule m1_half]

    # stub reach
    set gate_top -1
    foreach net [lsort -unique $gates] {
        if {[lindex [dict get $buses $net] 0] eq "m2"} {
            set gate_top [expr {max($gate_top, [bus_reach $buses $net high])}]
        }
    }
    set strip_bottom 0
    foreach net [lsort -unique $strips] {
        if {![dict exists $buses $net]} continue
        set strip_bottom [expr {min($strip_bottom, [bus_reach $buses $net low])}]
    }

    # diffusion and gates
    paint [dict get $layer diff] 0 0 $end $width
    set contact_bottom [expr {$width + [rule gate_contact_gap]}]
    set contact_top [expr {$contact_bottom + [rule contact]}]
    set gate_centres {}
    for {set index 0} {$index < $count} {incr index} {
        set x1 [expr {$index * $pitch + $strip}]
        set centre [expr {$x1 + $length / 2}]
        lappend gate_centres $centre
        paint poly $x1 -[rule poly_below] [expr {$x1 + $length}] [expr {$contact_top + [rule li_overhang]}]
        paint pc [expr {$centre - $half_contact}] $contact_bottom [expr {$centre + $half_contact}] $contact_top
        paint li [expr {$centre - $half_contact}] [expr {$contact_bottom - [rule li_overhang]}] \
            [expr {$centre + $half_contact}] [expr {$contact_top + [rule li_overhang]}]
        paint mcon [expr {$centre - $half_contact}] $contact_bottom [expr {$centre + $half_contact}] $contact_top

        set net [lindex $gates $index]
        lassign [dict get $buses $net] bus_layer low high
        set top [expr {max($gate_top, $high)}]
        paint m1 [expr {$centre - $m1}] [expr {$width + [rule gate_stub_gap]}] [expr {$centre + $m1}] $top
        if {$bus_layer eq "m2"} {
            stub_via $centre $low $high
        }
    }

    # source and drain strips
    set low_contact [rule contact_surround]
    set high_contact [expr {$width - [rule contact_surround]}]
    set strip_centres {}
    for {set index 0} {$index <= $count} {incr index} {
        set centre [expr {$index * $pitch + $strip / 2}]
        lappend strip_centres $centre
        paint [dict get $layer contact] [expr {$centre - $half_contact}] $low_contact [expr {$centre + $half_contact}] $high_contact
        paint li [expr {$centre - $half_contact}] [expr {$low_contact - [rule li_overhang]}] \
            [expr {$centre + $half_contact}] [expr {$high_contact + [rule li_overhang]}]

        # a strip without a bus joins two series gates only
        set net [lindex $strips $index]
        if {![dict exists $buses $net]} continue
        paint mcon [expr {$centre - $half_contact}] $low_contact [expr {$centre + $half_contact}] $high_contact
        lassign [dict get $buses $net] bus_layer low high
        paint m1 [expr {$centre - $m1}] [expr {min($strip_bottom, $low)}] [expr {$centre + $m1}] $width
        if {$bus_layer eq "m2"} {
            stub_via $centre $low $high
        }
    }

    return [dict create end $end pitch $pitch gate_centres $gate_centres strip_centres $strip_centres \
        gate_top $gate_top strip_bottom $strip_bottom]
}
