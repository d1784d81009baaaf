package require tcltest
namespace import ::tcltest::*

lappend auto_path [file join $::env(KIESEL_ROOT) lib]
package require kiesel
source [file join $::env(KIESEL_ROOT) checks ring_nets.tcl]

set root $::env(KIESEL_ROOT)
set scratch [file join $root build tests ring_nets]
set extract [file join $scratch extract]
file delete -force $scratch
file mkdir $scratch

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# BUILT RINGS
foreach {cell net} {
    ring_p_small VSS ring_p_medium VSS ring_p_large VSS
    ring_n_small VDD ring_n_medium VDD ring_n_large VDD
} {
    test ring-nets-$cell "built $cell is one node labelled $net" -body {
        ring_nets::check [file join $root build gds $cell.gds] \
            [file join $root build schematic $cell.spice] $extract
    } -result $net
}

# BROKEN RING
# A single break leaves a C shape that is still one node, so the strip runs
# across the whole ring and cuts both side walls. An n ring is used because
# the halves of a p ring rejoin through the substrate in extraction.
test ring-nets-cut "a ring cut in two fails on its node count" -setup {
    kiesel::guard_ring [list name ring_n_cut box {0 0 4 4} tap n net VDD folder $scratch]
    box -2um 1um 6um 2um
    erase *
    gds write [file join $scratch gds ring_n_cut.gds]
} -body {
    ring_nets::check [file join $scratch gds ring_n_cut.gds] \
        [file join $scratch schematic ring_n_cut.spice] $extract
} -returnCodes error -match glob -result {*: 2 nodes (*), expected one}

# WRONG NET
test ring-nets-other-net "a schematic naming another net fails" -body {
    set schematic [write_text [file join $scratch other_net ring_p_small.spice] \
        ".subckt ring_p_small VDD\n.ends ring_p_small\n"]
    ring_nets::check [file join $root build gds ring_p_small.gds] $schematic $extract
} -returnCodes error -result {ring_nets: ring_p_small: label VSS, schematic VDD}

# MISSING AND GARBLED FILES
test ring-nets-no-gds "a missing GDS fails" -body {
    ring_nets::check [file join $scratch absent ring_p_small.gds] \
        [file join $root build schematic ring_p_small.spice] $extract
} -returnCodes error -match glob -result {ring_nets: ring_p_small: no file *}

test ring-nets-garbled-gds "a text file named .gds fails" -body {
    set gds [write_text [file join $scratch garbled ring_p_small.gds] "not a stream file\n"]
    ring_nets::check $gds [file join $root build schematic ring_p_small.spice] $extract
} -returnCodes error -match glob -result {ring_nets: ring_p_small: * holds no cell ring_p_small}

test ring-nets-no-schematic "a missing schematic fails" -body {
    ring_nets::check [file join $root build gds ring_p_small.gds] \
        [file join $scratch absent ring_p_small.spice] $extract
} -returnCodes error -match glob -result {ring_nets: ring_p_small: no file *}

test ring-nets-no-subckt "a schematic without a .subckt line fails" -body {
    set schematic [write_text [file join $scratch no_subckt ring_p_small.spice] \
        "* ring_p_small\n.ends ring_p_small\n"]
    ring_nets::check [file join $root build gds ring_p_small.gds] $schematic $extract
} -returnCodes error -match glob -result {ring_nets: ring_p_small: no .subckt line in *}

# EXT LINES
test ring-nets-ext-unknown "an unknown .ext line fails" -body {
    set ext [write_text [file join $scratch lines unknown.ext] \
        "tech sky130A\nport \"VSS\" 1 380 -100 420 0 m1\nkillnode \"VSS\"\n"]
    ring_nets::read_ext ring_p_small $ext
} -returnCodes error -match glob -result {ring_nets: ring_p_small: unparsed line 3 of *}

test ring-nets-ext-short "a truncated node line fails" -body {
    set ext [write_text [file join $scratch lines short.ext] "node \"VDD\" 5262 5408.05\n"]
    ring_nets::read_ext ring_n_small $ext
} -returnCodes error -match glob -result {ring_nets: ring_n_small: unparsed line 1 of *}

test ring-nets-ext-device "an extracted device is counted" -body {
    set ext [write_text [file join $scratch lines device.ext] \
        "device msubckt sky130_fd_pr__nfet_g5v0d10v5 0 0 1 1 \"VSS\" 0\n"]
    dict get [ring_nets::read_ext ring_p_small $ext] devices
} -result 1

cleanupTests
