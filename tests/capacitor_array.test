package require tcltest
package require kiesel
namespace import -force ::tcltest::*
source [file join $::env(KIESEL_ROOT) checks ring_nets.tcl]

namespace eval array_test {
    variable folder [file join [temporaryDirectory] capacitor_array]
    variable drc_style [drc list style]
    variable drawn {}
    file delete -force $folder
    file mkdir $folder
}

proc array_test::parameters {args} {
    variable folder
    set base [list name cap_array_probe banks {{A 2 TOP BA} {B 2 TOP BB}} unit 2 folder $folder]
    return [dict merge $base $args]
}

# PLACEMENT PROPERTIES
proc array_test::unit_counts {grid} {
    set counts {}
    foreach bank $grid {
        dict incr counts $bank
    }
    return [lsort -stride 2 -index 0 $counts]
}

# positions whose mirror through the grid centre holds another bank
proc array_test::unmirrored {grid} {
    set last [expr {[llength $grid] - 1}]
    set positions {}
    for {set index 0} {$index <= $last} {incr index} {
        if {[lindex $grid $index] ne [lindex $grid [expr {$last - $index}]]} {
            lappend positions $index
        }
    }
    return $positions
}

# banks whose mean row or mean column is off the grid centre
proc array_test::off_centre {rows columns grid} {
    set row_sum {}
    set column_sum {}
    set units {}
    set index 0
    foreach bank $grid {
        if {$bank ne ""} {
            dict incr units $bank
            dict incr row_sum $bank [expr {$index / $columns}]
            dict incr column_sum $bank [expr {$index % $columns}]
        }
        incr index
    }
    set banks {}
    dict for {bank count} $units {
        set row [expr {double([dict get $row_sum $bank]) / $count}]
        set column [expr {double([dict get $column_sum $bank]) / $count}]
        if {abs($row - ($rows - 1) / 2.0) > 1e-9 || abs($column - ($columns - 1) / 2.0) > 1e-9} {
            lappend banks $bank
        }
    }
    return $banks
}

# banks with two units next to each other in a row
proc array_test::side_by_side {columns grid} {
    set banks {}
    for {set index 0} {$index < [llength $grid] - 1} {incr index} {
        set bank [lindex $grid $index]
        if {($index + 1) % $columns != 0 && $bank ne "" && $bank eq [lindex $grid [expr {$index + 1}]]} {
            lappend banks $bank
        }
    }
    return [lsort -unique $banks]
}

proc array_test::expected_counts {banks rows columns} {
    set counts {}
    set total 0
    foreach bank $banks {
        dict set counts [lindex $bank 0] [lindex $bank 1]
        incr total [lindex $bank 1]
    }
    if {$rows * $columns > $total} {
        dict set counts "" [expr {$rows * $columns - $total}]
    }
    return [lsort -stride 2 -index 0 $counts]
}

# FULL DRC
# The edit cell is compared first because loading a missing cell would
# give an empty and therefore clean layout.
proc array_test::drc_errors {name} {
    if {[cellname list self] ne $name} {
        error "edit cell is '[cellname list self]', not '$name'"
    }
    drc style drc(full)
    drc on
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    drc off
    return $count
}

proc array_test::device_lines {name} {
    variable folder
    set channel [open [file join $folder schematic $name.spice]]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return [lsearch -all -inline -glob $lines X*]
}

proc array_test::subckt_line {name} {
    variable folder
    set channel [open [file join $folder schematic $name.spice]]
    set text [read $channel]
    close $channel
    return [lsearch -all -inline -glob [split $text \n] .subckt*]
}

# LIMITS
foreach {test key value} {
    array-unit-below-minimum          unit      1.995
    array-unit-above-maximum          unit      30.005
    array-columns-below-minimum       columns   -1
    array-columns-above-maximum       columns   65
    array-unit-not-a-number           unit      abc
    array-unit-off-grid               unit      8.003
    array-name-leading-digit          name      1bad
    array-dummy-with-dash             dummy     a-b
} {
    test $test "capacitor_array rejects $key $value" \
        -body [list kiesel::capacitor_array [array_test::parameters $key $value]] \
        -returnCodes error -match glob -result "capacitor_array: *'$key'*"
}

foreach key {name banks} {
    test array-missing-$key "capacitor_array without $key" \
        -body [list kiesel::capacitor_array [dict remove [array_test::parameters] $key]] \
        -returnCodes error -match glob -result "capacitor_array: *'$key'*"
}

test array-unknown-key "capacitor_array rejects a key outside its schema" -body {
    kiesel::capacitor_array [array_test::parameters rows 2]
} -returnCodes error -match glob -result {capacitor_array: *'rows'*}

# GARBLED BANKS
foreach {test banks} {
    array-banks-empty                 {}
    array-banks-three-items           {{A 2 TOP} {B 2 TOP BB}}
    array-banks-count-zero            {{A 0 TOP BA} {B 2 TOP BB}}
    array-banks-count-above-maximum   {{A 513 TOP BA} {B 2 TOP BB}}
    array-banks-count-not-a-number    {{A x TOP BA} {B 2 TOP BB}}
    array-banks-name-leading-digit    {{1A 2 TOP BA} {B 2 TOP BB}}
    array-banks-top-with-dash         {{A 2 TOP-1 BA} {B 2 TOP BB}}
    array-banks-bottom-with-dash      {{A 2 TOP B-A} {B 2 TOP BB}}
    array-banks-name-twice            {{A 2 TOP BA} {A 2 TOP BB}}
    array-banks-bottom-twice          {{A 2 TOP BA} {B 2 TOP BA}}
    array-banks-top-on-own-bottom     {{A 2 BA BA} {B 2 TOP BB}}
    array-banks-top-on-other-bottom   {{A 2 BB BA} {B 2 TOP BB}}
    array-banks-top-on-dummy          {{A 2 VSS BA} {B 2 TOP BB}}
    array-banks-bottom-on-dummy       {{A 2 TOP VSS} {B 2 TOP BB}}
    array-banks-two-odd-counts        {{A 1 TOP BA} {B 3 TOP BB}}
} {
    test $test "capacitor_array rejects banks $banks" \
        -body [list kiesel::capacitor_array [array_test::parameters banks $banks]] \
        -returnCodes error -match glob -result {capacitor_array: *'banks'*}
}

test array-top-on-given-dummy "a dummy net given as a bank's top net" -body {
    kiesel::capacitor_array [array_test::parameters dummy TOP]
} -returnCodes error -match glob -result {capacitor_array: *'banks'*}

test array-odd-bank-even-columns "a bank of 3 needs the centre of an odd grid" -body {
    kiesel::capacitor_array [array_test::parameters banks {{A 3 TOP BA} {B 4 TOP BB}} columns 4]
} -returnCodes error -match glob -result {capacitor_array: *'columns'*}

# PLACEMENT
foreach {test banks columns} {
    place-pair-small    {{A 4 TOP BA} {B 4 TOP BB}}                                      0
    place-binary        {{C1 2 TOP B1} {C2 4 TOP B2} {C4 8 TOP B4} {C8 16 TOP B8}}      0
    place-stage         {{CSP 8 SUMP BSP} {CFP 8 SUMP BFP} {CSN 8 SUMN BSN} {CFN 8 SUMN BFN}} 0
    place-stage-narrow  {{CSP 8 SUMP BSP} {CFP 8 SUMP BFP} {CSN 8 SUMN BSN} {CFN 8 SUMN BFN}} 5
    place-one-two-four  {{A 1 T BA} {B 2 T BB} {C 4 T BC}}                               0
    place-three-four    {{A 3 T BA} {B 4 T BB}}                                          0
    place-three-four-column {{A 3 T BA} {B 4 T BB}}                                      1
    place-single-five   {{A 5 T BA}}                                                     0
    place-single-five-square {{A 5 T BA}}                                                3
    place-two-two       {{A 2 T BA} {B 2 T BB}}                                          0
} {
    test $test-counts "every bank gets its count, the rest are spares" -body {
        lassign [kiesel::place_units $banks $columns] placed_rows placed_columns grid
        set counts [array_test::unit_counts $grid]
        expr {$counts eq [array_test::expected_counts $banks $placed_rows $placed_columns] ? "" : $counts}
    } -result {}

    test $test-mirrored "mirrored positions hold the same bank or both a spare" -body {
        array_test::unmirrored [lindex [kiesel::place_units $banks $columns] 2]
    } -result {}

    test $test-centroid "every bank's centroid is the grid centre" -body {
        array_test::off_centre {*}[kiesel::place_units $banks $columns]
    } -result {}
}

test place-stage-interleaved "no stage bank has two units side by side in a row" -body {
    lassign [kiesel::place_units {{CSP 8 SUMP BSP} {CFP 8 SUMP BFP} {CSN 8 SUMN BSN} {CFN 8 SUMN BFN}} 0] \
        placed_rows placed_columns grid
    array_test::side_by_side $placed_columns $grid
} -result {}

# SMALL ARRAY
test array-small-drc-clean "two banks of 2 units, unit 2" -body {
    set array_test::drawn [kiesel::capacitor_array [array_test::parameters name cap_array_small]]
    array_test::drc_errors cap_array_small
} -result 0

test array-small-outputs "layout and GDS are saved" -body {
    lmap path {mag/cap_array_small.mag gds/cap_array_small.gds} {
        if {[file isfile [file join $array_test::folder $path]]} continue
        set path
    }
} -result {}

test array-small-subcircuit-ports "top net, bottom nets, dummy net" -body {
    array_test::subckt_line cap_array_small
} -result {{.subckt cap_array_small TOP BA BB VSS}}

test array-small-device-count "a 2 by 3 grid in its dummy ring" -body {
    llength [array_test::device_lines cap_array_small]
} -result 20

test array-small-device-sizes "model, W and L of every unit" -body {
    lmap line [array_test::device_lines cap_array_small] {
        if {[llength $line] == 6 && [lrange $line 3 end] eq {sky130_fd_pr__cap_mim_m3_1 W=2 L=2}} continue
        set line
    }
} -result {}

test array-small-plates "top and bottom plate of every unit" -body {
    set plates {}
    foreach line [array_test::device_lines cap_array_small] {
        dict incr plates [lrange $line 1 2]
    }
    lsort -stride 2 -index 0 $plates
} -result {{TOP BA} 2 {TOP BB} 2 {VSS VSS} 16}

# EXTRACTED PLATES
# Magic replaces a MiM contact under a via4, so a 2 um unit must keep its
# contact beside the via for its top plate to reach the top net
proc array_test::extracted_plates {name} {
    variable folder
    set scratch [file join $folder extract]
    ring_nets::extract_cell $name [file join $folder gds $name.gds] $scratch
    set netlist [file join $scratch $name.spice]
    file delete -force $netlist
    ext2spice lvs
    ext2spice -p $scratch -o $netlist
    set channel [open $netlist]
    set lines [split [read $channel] \n]
    close $channel
    set plates {}
    foreach line [lsearch -all -inline -glob $lines X*] {
        set nets [lmap net [lrange $line 1 2] {expr {[string match *#* $net] ? "?" : $net}}]
        dict incr plates $nets
    }
    return [lsort -stride 2 -index 0 $plates]
}

test array-small-extracted-plates "every unit's plates extract on their own nets" -body {
    array_test::extracted_plates cap_array_small
} -result {{TOP BA} 2 {TOP BB} 2 {VSS VSS} 16}

# Units are written row by row across the ring, so line k must match
# position k of the returned grid with the ring around it.
test array-small-device-order "ring and spares are dummies, banks where placed" -body {
    set bank_nets {"" {VSS VSS} A {TOP BA} B {TOP BB}}
    set rows [dict get $array_test::drawn rows]
    set columns [dict get $array_test::drawn columns]
    set grid [dict get $array_test::drawn grid]
    set expected {}
    for {set row 0} {$row < $rows + 2} {incr row} {
        for {set column 0} {$column < $columns + 2} {incr column} {
            set bank ""
            if {$row > 0 && $row <= $rows && $column > 0 && $column <= $columns} {
                set bank [lindex $grid [expr {($row - 1) * $columns + $column - 1}]]
            }
            lappend expected [dict get $bank_nets $bank]
        }
    }
    set found [lmap line [array_test::device_lines cap_array_small] {lrange $line 1 2}]
    expr {$found eq $expected ? "" : $found}
} -result {}

# TWO TOP NETS
test array-two-tops-ports "top nets in bank order, then bottom nets and the dummy" -body {
    kiesel::capacitor_array [array_test::parameters name cap_array_two_tops unit 5 \
        banks {{A 2 TN BA} {B 2 TP BB} {C 2 TN BC}}]
    array_test::subckt_line cap_array_two_tops
} -result {{.subckt cap_array_two_tops TN TP BA BB BC VSS}}

drc style $array_test::drc_style
namespace delete array_test
cleanupTests
