package require tcltest
package require kiesel
namespace import -force ::tcltest::*
source [file join $::env(KIESEL_ROOT) checks ring_nets.tcl]

namespace eval route_test {
    variable folder [file join [temporaryDirectory] differential_route]
    variable drc_style [drc list style]
    file delete -force $folder
    file mkdir $folder
}

proc route_test::parameters {args} {
    variable folder
    return [dict merge [list name route_probe layer m2 length 20 folder $folder] $args]
}

proc route_test::resolve {args} {
    return [kiesel::resolve differential_route $kiesel::differential_route_schema [parameters {*}$args]]
}

# Full DRC of the cell just drawn. The edit cell is compared first because
# loading a missing cell would give an empty and therefore clean layout.
proc route_test::drc_errors {name} {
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

proc route_test::subcircuit {name} {
    variable folder
    set channel [open [file join $folder schematic $name.spice]]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return [lrange $lines 1 end]
}

# Labelled nodes, the count of the rest and the device count. The body of
# each link is a node of its own, with no label.
proc route_test::nets {name} {
    variable folder
    set ext [ring_nets::read_ext $name [ring_nets::extract_cell $name \
        [file join $folder gds $name.gds] [file join $folder extract]]]
    set nodes [dict get $ext nodes]
    set labelled [lsort [lsearch -all -inline -not -glob $nodes *#]]
    return [list $labelled [expr {[llength $nodes] - [llength $labelled]}] [dict get $ext devices]]
}

# LIMITS
foreach {test key value} {
    route-width-below-minimum            width         0.135
    route-width-above-maximum            width         3.005
    route-spacing-below-minimum          spacing       0.135
    route-spacing-above-maximum          spacing       5.005
    route-length-below-minimum           length        0.995
    route-length-above-maximum           length        2000.005
    route-shield-width-below-minimum     shield_width  0.135
    route-shield-width-above-maximum     shield_width  3.005
} {
    test $test "differential_route rejects $key $value" \
        -body [list kiesel::differential_route [route_test::parameters $key $value]] \
        -returnCodes error -match glob -result "differential_route: *'$key'*"
}

foreach {test layer key value} {
    route-m3-width-below-layer-minimum        m3  width         0.295
    route-m4-spacing-below-layer-minimum      m4  spacing       0.295
    route-m1-shield-below-mcon-strip          m1  shield_width  0.225
    route-m2-shield-below-via1-strip          m2  shield_width  0.255
    route-m3-shield-below-via2-strip          m3  shield_width  0.325
    route-m4-shield-below-via3-strip          m4  shield_width  0.325
} {
    test $test "differential_route on $layer rejects $key $value" \
        -body [list kiesel::differential_route [route_test::parameters layer $layer width 0.3 spacing 0.3 $key $value]] \
        -returnCodes error -match glob -result "differential_route: *'$key'*"
}

foreach {test key value expected} {
    route-width-at-minimum               width         0.14       140
    route-width-at-maximum               width         3.0        3000
    route-spacing-at-minimum             spacing       0.14       140
    route-spacing-at-maximum             spacing       5.0        5000
    route-length-at-minimum              length        1.0        1000
    route-length-at-maximum              length        2000.0     2000000
    route-shield-width-at-minimum        shield_width  0.14       140
    route-shield-width-at-maximum        shield_width  3.0        3000
} {
    test $test "resolve accepts $key $value" \
        -body [list dict get [route_test::resolve $key $value] $key] \
        -result $expected
}

test route-bend-above-maximum "a segment longer than 2000 um" -body {
    kiesel::differential_route [route_test::parameters bends {{left 20} {right 2000.005}}]
} -returnCodes error -match glob -result {differential_route: *'bends'*}

test route-too-many-turns "65 turns" -body {
    kiesel::differential_route [route_test::parameters bends [lrepeat 65 {left 20}]]
} -returnCodes error -match glob -result {differential_route: *'bends'*}

# MISSING AND GARBLED PARAMETERS
foreach key {name length} {
    test route-missing-$key "differential_route without $key" \
        -body [list kiesel::differential_route [dict remove [route_test::parameters] $key]] \
        -returnCodes error -match glob -result "differential_route: *'$key'*"
}

foreach {test key value} {
    route-width-not-a-number             width          abc
    route-width-off-grid                 width          0.502
    route-spacing-nan                    spacing        nan
    route-length-infinite                length         inf
    route-layer-unknown                  layer          m5
    route-middle-shield-unknown          middle_shield  maybe
    route-net-leading-digit              net            1bad
    route-net-on-a-leg                   net            P2
    route-name-with-dash                 name           a-b
    route-bends-not-a-list               bends          "\{left"
    route-bends-entry-short              bends          {{left}}
    route-bends-turn-unknown             bends          {{up 20} {down 20}}
    route-bends-length-not-a-number      bends          {{left ten} {right 20}}
    route-bends-length-off-grid          bends          {{left 20.002} {right 20}}
} {
    test $test "differential_route rejects $key $value" \
        -body [list kiesel::differential_route [route_test::parameters $key $value]] \
        -returnCodes error -match glob -result "differential_route: *'$key'*"
}

test route-unknown-key "differential_route rejects a key outside its schema" -body {
    kiesel::differential_route [route_test::parameters shield 1]
} -returnCodes error -match glob -result {differential_route: *'shield'*}

test route-odd-parameter-list "differential_route rejects a key without a value" -body {
    kiesel::differential_route {name route_probe length}
} -returnCodes error -match glob -result {differential_route: *not key and value pairs}

# BENDS THAT CAN'T BE DRAWN
foreach {test bends expected} {
    route-bends-one-turn                 {{left 20}}                          {*'bends' turns left 1 and right 0 times*}
    route-bends-unbalanced               {{left 20} {left 20} {right 20}}     {*'bends' turns left 2 and right 1 times*}
    route-bends-middle-too-short         {{left 5} {right 20}}                {*'bends' entry 1 is 5.0 um, shorter*}
    route-bends-last-too-short           {{left 20} {right 3}}                {*'bends' entry 2 is 3.0 um, shorter*}
    route-bends-fold                     {{left 20} {left 20} {left 15} {right 10} {right 10} {right 10}}
                                                                              {*'bends' folds the route onto itself: segments 0 and 3*}
} {
    test $test "differential_route can't draw bends $bends" \
        -body [list kiesel::differential_route [route_test::parameters bends $bends]] \
        -returnCodes error -match glob -result "differential_route: $expected"
}

test route-length-too-short-for-turn "the first segment must clear the first corner" -body {
    kiesel::differential_route [route_test::parameters length 3 bends {{left 20} {right 20}}]
} -returnCodes error -match glob -result {differential_route: *'length'*}

# STRAIGHT ROUTE
test route-straight-drc-clean "metal 2, 20 um, middle shield" -body {
    kiesel::differential_route [route_test::parameters name route_straight]
    route_test::drc_errors route_straight
} -result 0

test route-straight-subcircuit "a link of metal 2 in each leg" -body {
    route_test::subcircuit route_straight
} -result {{.subckt route_straight P1 P2 N1 N2 VSS} {RP P1 P2 sky130_fd_pr__res_generic_m2 W=0.5 L=0.14} {RN N1 N2 sky130_fd_pr__res_generic_m2 W=0.5 L=0.14} {.ends route_straight}}

test route-straight-nets "the legs, one shield net and the two link bodies" -body {
    route_test::nets route_straight
} -result {{N1 N2 P1 P2 VSS} 2 2}

# BENT ROUTES
test route-bent-drc-clean "metal 3, four turns, no middle shield" -body {
    kiesel::differential_route [route_test::parameters name route_bent layer m3 width 0.3 spacing 0.3 \
        length 20 bends {{left 15} {left 20} {right 15} {right 20}} middle_shield no]
    route_test::drc_errors route_bent
} -result 0

test route-bent-subcircuit "a link of metal 3 in each leg" -body {
    route_test::subcircuit route_bent
} -result {{.subckt route_bent P1 P2 N1 N2 VSS} {RP P1 P2 sky130_fd_pr__res_generic_m3 W=0.3 L=0.3} {RN N1 N2 sky130_fd_pr__res_generic_m3 W=0.3 L=0.3} {.ends route_bent}}

test route-bent-leg-length "both legs as long as the centreline" -body {
    dict get [kiesel::differential_route [route_test::parameters name route_bent layer m3 width 0.3 spacing 0.3 \
        length 20 bends {{left 15} {left 20} {right 15} {right 20}} middle_shield no]] leg_length
} -result 90000.0

test route-bent-nets "the legs, one shield net and the two link bodies" -body {
    route_test::nets route_bent
} -result {{N1 N2 P1 P2 VSS} 2 2}

test route-m1-drc-clean "metal 1 over a local interconnect plane, narrowest wires" -body {
    kiesel::differential_route [route_test::parameters name route_m1 layer m1 width 0.14 spacing 0.14 \
        shield_width 0.23 length 12 bends {{right 8} {left 12}}]
    route_test::drc_errors route_m1
} -result 0

test route-m4-drc-clean "metal 4 at the widest wires" -body {
    kiesel::differential_route [route_test::parameters name route_m4 layer m4 width 3 spacing 0.4 \
        shield_width 3 length 30 bends {{left 30} {right 30}}]
    route_test::drc_errors route_m4
} -result 0

# FLOATING SHIELD
# Shield nets carry no device, so LVS can't see a shield that has lost its
# vias. The node count does.
test route-floating-shield "a shield without its via strip is a node of its own" -setup {
    kiesel::differential_route [route_test::parameters name route_floating]
    box 0um -2.25um 20um -1.75um
    erase via1
    paint m2
    paint m1
    kiesel::save_cell route_floating $route_test::folder
} -body {
    route_test::nets route_floating
} -result {{N1 N2 P1 P2 VSS} 3 2}

drc style $route_test::drc_style
namespace delete route_test
cleanupTests
