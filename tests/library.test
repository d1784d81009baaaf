package require tcltest
package require kiesel
namespace import -force ::tcltest::*

namespace eval library_test {
    variable folder [file join [temporaryDirectory] library]
    variable drc_style [drc list style]
    file delete -force $folder
    file mkdir $folder
}

proc library_test::pair_parameters {args} {
    variable folder
    return [dict merge [list name library_pair_probe type n w 2 l 1 fingers 4 folder $folder] $args]
}

proc library_test::ring_parameters {args} {
    variable folder
    return [dict merge [list name library_ring_probe box {0 0 4 4} folder $folder] $args]
}

proc library_test::resolve_pair {args} {
    return [kiesel::resolve differential_pair $kiesel::differential_pair_schema [pair_parameters {*}$args]]
}

proc library_test::resolve_ring {args} {
    return [kiesel::resolve guard_ring $kiesel::guard_ring_schema [ring_parameters {*}$args]]
}

# Full DRC of the cell just drawn. The edit cell is compared first because
# loading a missing cell would give an empty and therefore clean layout.
proc library_test::drc_errors {name} {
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

proc library_test::subcircuit {name} {
    variable folder
    set channel [open [file join $folder schematic $name.spice]]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return $lines
}

proc library_test::subckt_line {name} {
    return [lsearch -all -inline -glob [subcircuit $name] .subckt*]
}

proc library_test::device_lines {name} {
    return [lsearch -all -inline -glob [subcircuit $name] X*]
}

# device lines whose body, model or size differ from the given ones
proc library_test::odd_devices {name body model w l} {
    set expected [list $body $model W=$w L=$l]
    return [lmap line [device_lines $name] {
        if {[llength $line] == 8 && [lrange $line 4 end] eq $expected} continue
        set line
    }]
}

proc library_test::missing_outputs {name} {
    variable folder
    return [lmap path [list [file join mag $name.mag] [file join gds $name.gds]] {
        if {[file isfile [file join $folder $path]]} continue
        set path
    }]
}

# LIMITS
foreach {test key value} {
    pair-width-below-minimum              w           0.415
    pair-width-above-maximum              w           20.005
    pair-length-below-minimum             l           0.495
    pair-length-above-maximum             l           20.005
    pair-fingers-below-minimum            fingers     0
    pair-fingers-above-maximum            fingers     401
    pair-bus-width-below-minimum          bus_width   0.315
    pair-bus-width-above-maximum          bus_width   5.005
    pair-ring-width-below-minimum         ring_width  0.405
    pair-ring-width-above-maximum         ring_width  5.005
    pair-ring-pitch-below-minimum         ring_pitch  0.355
    pair-ring-pitch-above-maximum         ring_pitch  5.005
} {
    test $test "differential_pair rejects $key $value" \
        -body [list kiesel::differential_pair [library_test::pair_parameters $key $value]] \
        -returnCodes error -match glob -result "differential_pair: *'$key'*"
}

foreach {test key value} {
    ring-width-below-minimum              width       0.405
    ring-width-above-maximum              width       5.005
    ring-pitch-below-minimum              pitch       0.355
    ring-pitch-above-maximum              pitch       5.005
    ring-box-narrower-than-minimum        box         {0 0 0.995 4}
    ring-box-lower-than-minimum           box         {0 0 4 0.995}
} {
    test $test "guard_ring rejects $key $value" \
        -body [list kiesel::guard_ring [library_test::ring_parameters $key $value]] \
        -returnCodes error -match glob -result "guard_ring: *'$key'*"
}

foreach {test key value expected} {
    pair-width-at-minimum                 w           0.42        420
    pair-width-at-maximum                 w           20.0        20000
    pair-length-at-minimum                l           0.5         500
    pair-length-at-maximum                l           20.0        20000
    pair-fingers-at-minimum               fingers     1           1
    pair-fingers-at-maximum               fingers     400         400
    pair-bus-width-at-minimum             bus_width   0.32        320
    pair-bus-width-at-maximum             bus_width   5.0         5000
    pair-ring-width-at-minimum            ring_width  0.41        410
    pair-ring-width-at-maximum            ring_width  5.0         5000
    pair-ring-pitch-at-minimum            ring_pitch  0.36        360
    pair-ring-pitch-at-maximum            ring_pitch  5.0         5000
} {
    test $test "resolve accepts $key $value" \
        -body [list dict get [library_test::resolve_pair $key $value] $key] \
        -result $expected
}

foreach {test key value expected} {
    ring-width-at-minimum                 width       0.41        410
    ring-width-at-maximum                 width       5.0         5000
    ring-pitch-at-minimum                 pitch       0.36        360
    ring-pitch-at-maximum                 pitch       5.0         5000
    ring-box-at-minimum                   box         {0 0 1 1}   {0 0 1000 1000}
} {
    test $test "resolve accepts $key $value" \
        -body [list dict get [library_test::resolve_ring $key $value] $key] \
        -result $expected
}

# MISSING AND GARBLED PARAMETERS
foreach key {name w l fingers} {
    test pair-missing-[string map {w width l length} $key] "differential_pair without $key" \
        -body [list kiesel::differential_pair [dict remove [library_test::pair_parameters] $key]] \
        -returnCodes error -match glob -result "differential_pair: *'$key'*"
}

foreach key {name box} {
    test ring-missing-$key "guard_ring without $key" \
        -body [list kiesel::guard_ring [dict remove [library_test::ring_parameters] $key]] \
        -returnCodes error -match glob -result "guard_ring: *'$key'*"
}

foreach {test key value} {
    pair-length-not-a-number              l           abc
    pair-width-off-grid                   w           2.003
    pair-fingers-not-whole                fingers     2.5
    pair-fingers-not-a-number             fingers     four
    pair-name-leading-digit               name        1bad
    pair-name-with-dash                   name        a-b
    pair-ring-net-leading-digit           ring_net    1bad
    pair-ring-net-with-dash               ring_net    a-b
    pair-type-unknown                     type        x
    pair-pattern-unknown                  pattern     ABAB
    pair-fingers-against-long-pattern     fingers     6
    pair-ring-net-shared-with-source      ring_net    S
    pair-width-infinite                   w           inf
    pair-width-nan                        w           nan
} {
    test $test "differential_pair rejects $key $value" \
        -body [list kiesel::differential_pair [library_test::pair_parameters $key $value]] \
        -returnCodes error -match glob -result "differential_pair: *'$key'*"
}

test pair-fingers-against-short-pattern "ABBA needs an even finger count" -body {
    kiesel::differential_pair [library_test::pair_parameters pattern ABBA fingers 3]
} -returnCodes error -match glob -result {differential_pair: *'fingers'*}

test pair-unknown-key "differential_pair rejects a key outside its schema" -body {
    kiesel::differential_pair [library_test::pair_parameters width 2]
} -returnCodes error -match glob -result {differential_pair: *'width'*}

test pair-odd-parameter-list "differential_pair rejects a key without a value" -body {
    kiesel::differential_pair {name library_pair_probe w 2 l}
} -returnCodes error -match glob -result {differential_pair: *not key and value pairs}

foreach {test key value} {
    ring-width-off-grid                   width       0.503
    ring-box-three-numbers                box         {0 0 4}
    ring-box-empty                        box         {0 0 0 4}
    ring-box-reversed                     box         {4 0 0 4}
    ring-box-off-grid                     box         {0 0 4.002 4}
    ring-box-not-numbers                  box         {a b c d}
    ring-name-leading-digit               name        1bad
    ring-net-with-dash                    net         a-b
    ring-tap-unknown                      tap         x
} {
    test $test "guard_ring rejects $key $value" \
        -body [list kiesel::guard_ring [library_test::ring_parameters $key $value]] \
        -returnCodes error -match glob -result "guard_ring: *'$key'*"
}

test ring-box-below-twice-width "the inner box must hold twice the ring width" -body {
    kiesel::guard_ring [library_test::ring_parameters width 1.0 box {0 0 1.995 4}]
} -returnCodes error -match glob -result {guard_ring: *'box'*}

test ring-unknown-key "guard_ring rejects a key outside its schema" -body {
    kiesel::guard_ring [library_test::ring_parameters spacing 1]
} -returnCodes error -match glob -result {guard_ring: *'spacing'*}

test ring-odd-parameter-list "guard_ring rejects a key without a value" -body {
    kiesel::guard_ring {name library_ring_probe box}
} -returnCodes error -match glob -result {guard_ring: *not key and value pairs}

# STRIP ASSIGNMENT
test pair-order-common-centroid "ABBA with two fingers" -body {
    kiesel::pair_order ABBA 2
} -result {A B B A}

test pair-order-interdigitated "AABBBBAA with four fingers" -body {
    kiesel::pair_order AABBBBAA 4
} -result {A A B B B B A A}

test pair-strips-common-centroid "ABBA with two fingers" -body {
    kiesel::pair_strips [kiesel::pair_order ABBA 2]
} -result {DA S DB S DA}

test pair-strips-interdigitated "AABBBBAA with four fingers" -body {
    kiesel::pair_strips [kiesel::pair_order AABBBBAA 4]
} -result {S DA S DB S DB S DA S}

# NMOS PAIR
test pair-nmos-drc-clean "w 2, l 1, four fingers" -body {
    kiesel::differential_pair [library_test::pair_parameters name library_pair_nmos]
    library_test::drc_errors library_pair_nmos
} -result 0

test pair-nmos-outputs "layout and GDS are saved" -body {
    library_test::missing_outputs library_pair_nmos
} -result {}

test pair-nmos-subcircuit-ports "pair nets and the ring net" -body {
    library_test::subckt_line library_pair_nmos
} -result {{.subckt library_pair_nmos DA DB GA GB S VSS}}

test pair-nmos-device-count "eight fingers and two dummies" -body {
    llength [library_test::device_lines library_pair_nmos]
} -result 10

test pair-nmos-device-sizes "model, body, W and L of every device" -body {
    library_test::odd_devices library_pair_nmos VSS sky130_fd_pr__nfet_g5v0d10v5 2 1
} -result {}

# PMOS PAIR
test pair-pmos-drc-clean "ABBA, w 1, l 0.5, two fingers" -body {
    kiesel::differential_pair [library_test::pair_parameters name library_pair_pmos \
        type p pattern ABBA w 1 l 0.5 fingers 2]
    library_test::drc_errors library_pair_pmos
} -result 0

test pair-pmos-outputs "layout and GDS are saved" -body {
    library_test::missing_outputs library_pair_pmos
} -result {}

test pair-pmos-subcircuit-ports "pair nets and the ring net" -body {
    library_test::subckt_line library_pair_pmos
} -result {{.subckt library_pair_pmos DA DB GA GB S VDD}}

test pair-pmos-device-count "four fingers and two dummies" -body {
    llength [library_test::device_lines library_pair_pmos]
} -result 6

test pair-pmos-device-sizes "model, body, W and L of every device" -body {
    library_test::odd_devices library_pair_pmos VDD sky130_fd_pr__pfet_g5v0d10v5 1 0.5
} -result {}

# GUARD RINGS
test ring-p-drc-clean "p tap ring around 4 um by 4 um" -body {
    kiesel::guard_ring [library_test::ring_parameters name library_ring_p tap p net VSS]
    library_test::drc_errors library_ring_p
} -result 0

test ring-p-outputs "layout and GDS are saved" -body {
    library_test::missing_outputs library_ring_p
} -result {}

test ring-p-subcircuit-ports "the ring net only" -body {
    library_test::subckt_line library_ring_p
} -result {{.subckt library_ring_p VSS}}

test ring-p-device-count "a ring has no devices" -body {
    llength [library_test::device_lines library_ring_p]
} -result 0

test ring-n-drc-clean "n tap ring in its well around 6 um by 3 um" -body {
    kiesel::guard_ring [library_test::ring_parameters name library_ring_n tap n net VDD box {0 0 6 3}]
    library_test::drc_errors library_ring_n
} -result 0

test ring-n-outputs "layout and GDS are saved" -body {
    library_test::missing_outputs library_ring_n
} -result {}

test ring-n-subcircuit-ports "the ring net only" -body {
    library_test::subckt_line library_ring_n
} -result {{.subckt library_ring_n VDD}}

test ring-n-device-count "a ring has no devices" -body {
    llength [library_test::device_lines library_ring_n]
} -result 0

# NARROWEST RING
# Both minimums are accepted by resolve, so they must also draw clean.
test ring-minimum-width-and-pitch-drc-clean "width 0.41, pitch 0.36" -body {
    kiesel::guard_ring [library_test::ring_parameters name library_ring_narrow width 0.41 pitch 0.36]
    library_test::drc_errors library_ring_narrow
} -result 0

test pair-minimum-ring-width-and-pitch-drc-clean "ring_width 0.41, ring_pitch 0.36" -body {
    kiesel::differential_pair [library_test::pair_parameters name library_pair_narrow_ring \
        ring_width 0.41 ring_pitch 0.36]
    library_test::drc_errors library_pair_narrow_ring
} -result 0

# SIGN-OFF COVERAGE
# Every size and stage part that make layouts draws must be in the
# primitives sign-off, so that drc and lvs judge it
proc library_test::signed_off_cells {} {
    set channel [open [file join $::env(KIESEL_ROOT) signoff primitives.toml]]
    set text [read $channel]
    close $channel
    if {![regexp {\[library\]\s*cells = \[([^\]]*)\]} $text -> list]} {
        error "signoff/primitives.toml: no cells list under \[library\]"
    }
    return [lsort [regexp -all -inline {[a-z0-9_]+(?=")} $list]]
}

proc library_test::drawn_cells {} {
    set root $::env(KIESEL_ROOT)
    source [file join $root cells primitive_sizes.tcl]
    source [file join $root cells stage_parts.tcl]
    set names {}
    foreach {kind cells} [concat $primitive_sizes $stage_parts] {
        lappend names {*}[dict keys $cells]
    }
    return [lsort $names]
}

test signoff-covers-drawn-cells "the primitives sign-off lists every drawn size and stage part" -body {
    set signed [library_test::signed_off_cells]
    set drawn [library_test::drawn_cells]
    list [lmap cell $drawn {expr {$cell in $signed ? [continue] : $cell}}] \
        [lmap cell $signed {expr {$cell in $drawn ? [continue] : $cell}}] [llength $drawn]
} -result {{} {} 67}

drc style $library_test::drc_style
namespace delete library_test
cleanupTests
