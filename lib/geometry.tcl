namespace eval kiesel {
    variable port_count 0
    variable offset {0 0}
}

# Draw a script's shapes shifted by dx dy
proc kiesel::shifted {dx dy script} {
    variable offset
    set saved $offset
    set offset [list [expr {[lindex $saved 0] + $dx}] [expr {[lindex $saved 1] + $dy}]]
    try {
        return [uplevel 1 $script]
    } finally {
        set offset $saved
    }
}

proc kiesel::place {x1 y1 x2 y2} {
    variable offset
    lassign $offset dx dy
    if {$x2 < $x1} {lassign [list $x2 $x1] x1 x2}
    if {$y2 < $y1} {lassign [list $y2 $y1] y1 y2}
    box [um [expr {$x1 + $dx}]] [um [expr {$y1 + $dy}]] [um [expr {$x2 + $dx}]] [um [expr {$y2 + $dy}]]
}

# coordinates are whole nanometres on the 5 nm grid
proc kiesel::um {nm} {
    return [format %.3fum [expr {$nm / 1000.0}]]
}

proc kiesel::paint {layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    ::magic::paint $layer
}

proc kiesel::erase_layer {layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    ::magic::erase $layer
}

# Square cuts of a contact layer along a line, centred in the span
proc kiesel::cut_row {layer size pitch x1 y1 x2 y2} {
    set horizontal [expr {($x2 - $x1) >= ($y2 - $y1)}]
    if {$horizontal} {
        set span [expr {$x2 - $x1}]
        set centre [expr {($y1 + $y2) / 2}]
    } else {
        set span [expr {$y2 - $y1}]
        set centre [expr {($x1 + $x2) / 2}]
    }
    set count [expr {($span - $size) / $pitch + 1}]
    if {$count < 1} {
        error "kiesel: no room for one $layer cut in [expr {$span / 1000.0}] um"
    }
    set used [expr {($count - 1) * $pitch + $size}]
    set start [expr {(($span - $used) / 2 / 5) * 5}]
    set half [expr {$size / 2}]
    set places {}
    for {set index 0} {$index < $count} {incr index} {
        set along [expr {$start + $index * $pitch}]
        if {$horizontal} {
            set cx1 [expr {$x1 + $along}]
            paint $layer $cx1 [expr {$centre - $half}] [expr {$cx1 + $size}] [expr {$centre - $half + $size}]
        } else {
            set cy1 [expr {$y1 + $along}]
            paint $layer [expr {$centre - $half}] $cy1 [expr {$centre - $half + $size}] [expr {$cy1 + $size}]
        }
        lappend places [expr {($horizontal ? $x1 : $y1) + $along + $half}]
    }
    return $places
}

# PORTS
proc kiesel::port {name layer x1 y1 x2 y2} {
    variable port_count
    place $x1 $y1 $x2 $y2
    label $name FreeSans 0.2um 0 0 0 c $layer
    incr port_count
    ::magic::port make $port_count
}

proc kiesel::new_cell {name} {
    variable port_count 0
    variable offset {0 0}
    drc off
    # a cell of the same name from an earlier call is dropped first
    load kiesel_scratch -silent
    catch {cellname delete $name}
    load $name -silent
    box 0 0 0 0
}

proc kiesel::save_cell {name folder} {
    file mkdir [file join $folder mag] [file join $folder gds]
    # saving under a path would rename the cell to that path
    set here [pwd]
    cd [file join $folder mag]
    save $name
    cd $here
    gds write [file join $folder gds $name.gds]
}
