namespace eval ring_nets {}

proc ring_nets::fail {cell message} {
    return -code error -errorcode [list RING_NETS $cell] "ring_nets: $cell: $message"
}

# SCHEMATIC
# returns the single port of the empty subcircuit
proc ring_nets::read_schematic {cell path} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        fail $cell "no file $path"
    }
    set text [read $channel]
    close $channel

    # SPICE continuation lines are joined first
    set subckt {}
    set ends 0
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set keyword [string tolower [lindex [split $line] 0]]
        if {$keyword eq ".subckt"} {
            lappend subckt [regexp -all -inline {\S+} $line]
        } elseif {$keyword eq ".ends"} {
            incr ends
        } else {
            fail $cell "schematic line '$line' is not part of an empty ring subcircuit"
        }
    }

    if {[llength $subckt] == 0} {
        fail $cell "no .subckt line in $path"
    }
    if {[llength $subckt] > 1 || $ends != 1} {
        fail $cell "[llength $subckt] .subckt and $ends .ends lines in $path, expected one each"
    }
    set ports [lassign [lindex $subckt 0] keyword name]
    if {$name ne $cell} {
        fail $cell "schematic names the subcircuit '$name'"
    }
    if {[llength $ports] != 1} {
        fail $cell "schematic has [llength $ports] ports ([join $ports {, }]), expected one"
    }
    return [lindex $ports 0]
}

# EXTRACTION
proc ring_nets::extract_cell {cell gds scratch} {
    if {![file isfile $gds] || ![file readable $gds]} {
        fail $cell "no file $gds"
    }
    file mkdir $scratch
    set ext [file join $scratch $cell.ext]
    file delete $ext

    # a cell left in memory from an earlier read would hide a bad file
    load ring_nets_scratch -silent
    catch {cellname delete $cell}
    gds read $gds
    if {[cellname list exists $cell] ne $cell} {
        fail $cell "$gds holds no cell $cell"
    }
    load $cell -silent
    extract path $scratch
    try {
        extract all
    } finally {
        extract path none
    }
    if {![file isfile $ext]} {
        fail $cell "extraction wrote no $ext"
    }
    return $ext
}

# EXT FILE
# Returns a dict of node names, port names, device count and aliases.
# Magic gives the implicit p-substrate a "substrate" line of type space with
# no geometry, which is left out of the node list because it is not drawn.
# A p tap joins the substrate, so in a p ring the ring node itself is written
# as a "substrate" line with a drawn type and is counted like any node.
proc ring_nets::read_ext {cell path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set result [dict create nodes {} ports {} devices 0 aliases {}]
    set sizes {port 8 node 7 substrate 7 cap 4 equiv 3}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} count]} {
            fail $cell "unparsed line $number of $path: $line"
        }
        set keyword [lindex $line 0]
        if {[dict exists $sizes $keyword] && $count < [dict get $sizes $keyword]} {
            fail $cell "unparsed line $number of $path: $line"
        }
        switch -- $keyword {
            timestamp - version - tech - style - scale - resistclasses {}
            port {
                dict lappend result ports [lindex $line 1]
            }
            node {
                dict lappend result nodes [lindex $line 1]
            }
            substrate {
                if {[lindex $line 6] ne "space"} {
                    dict lappend result nodes [lindex $line 1]
                }
            }
            cap {}
            equiv {
                dict lappend result aliases [lrange $line 1 2]
            }
            device - fet {
                dict incr result devices
            }
            use - merge {
                fail $cell "line $number of $path refers to a subcell, the ring must be flat"
            }
            default {
                fail $cell "unparsed line $number of $path: $line"
            }
        }
    }
    return $result
}

# CHECK
# returns the ring's net on a pass
proc ring_nets::check {gds schematic {scratch ""}} {
    set cell [file rootname [file tail $gds]]
    if {$scratch eq ""} {
        set scratch [file join /tmp ring_nets.[pid]]
    }
    set port [read_schematic $cell $schematic]
    set ext [read_ext $cell [extract_cell $cell $gds $scratch]]
    dict with ext {}

    if {$devices > 0} {
        fail $cell "$devices devices extracted, expected none"
    }
    if {[llength $nodes] != 1} {
        fail $cell "[llength $nodes] nodes ([join $nodes {, }]), expected one"
    }
    if {[llength $aliases] > 0} {
        fail $cell "the ring carries more than one name ([join [concat {*}$aliases] {, }])"
    }
    if {[llength $ports] != 1} {
        fail $cell "[llength $ports] port labels ([join $ports {, }]), expected one"
    }
    set label [lindex $ports 0]
    if {$label ne [lindex $nodes 0]} {
        fail $cell "port label $label is not on the ring node [lindex $nodes 0]"
    }
    if {$label ne $port} {
        fail $cell "label $label, schematic $port"
    }
    return $label
}
