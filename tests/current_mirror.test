package require tcltest
package require kiesel
namespace import -force ::tcltest::*

namespace eval mirror_test {
    variable folder [file join [temporaryDirectory] current_mirror]
    variable drc_style [drc list style]
    file delete -force $folder
    file mkdir $folder
}

proc mirror_test::parameters {args} {
    variable folder
    set base [list name mirror_test_probe type n w 2 l 1 ratios {1 2} unit_fingers 4 folder $folder]
    return [dict merge $base $args]
}

# FINGER ORDER PROPERTIES
proc mirror_test::finger_counts {order devices} {
    return [lmap device [kiesel::range $devices] {llength [lsearch -all -exact $order $device]}]
}

proc mirror_test::split_pairs {order} {
    return [lmap {first second} $order {if {$first eq $second} continue; list $first $second}]
}

# devices whose mean finger position is off the row centre
proc mirror_test::off_centre {order devices} {
    set centre [expr {([llength $order] - 1) / 2.0}]
    return [lmap device [kiesel::range $devices] {
        set places [lsearch -all -exact $order $device]
        if {abs([tcl::mathop::+ {*}$places] / double([llength $places]) - $centre) < 1e-9} continue
        set device
    }]
}

# FULL DRC
# The edit cell is compared first because loading a missing cell would
# give an empty and therefore clean layout.
proc mirror_test::drc_errors {name} {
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

# N-WELL UNDER THE CASCODES
# Magic selects the p diffusion above the bottom row and all n-well, and
# saves each selection. The saved tiles of one layer do not overlap, so
# the uncovered area is exact. Saving a selection prints a complaint about
# the timestamp of __SELECT__, which is harmless.
proc mirror_test::cell_box {} {
    box 0 0 1um 1um
    set per_um [lindex [box values] 2].0
    select top cell
    return [lmap value [box values] {expr {$value / $per_um}}]
}

proc mirror_test::read_rects {path} {
    set channel [open $path]
    set rects {}
    set layer ""
    foreach line [split [read $channel] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} continue
        if {$layer ne "checkpaint" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            lappend rects [list $x1 $y1 $x2 $y2]
        }
    }
    close $channel
    return $rects
}

proc mirror_test::uncovered_well {name w} {
    variable folder
    if {[cellname list self] ne $name} {
        error "edit cell is '[cellname list self]', not '$name'"
    }
    set saved [file join $folder well_check]
    file mkdir $saved
    lassign [cell_box] x1 y1 x2 y2
    box ${x1}um [expr {$w + 1.0}]um ${x2}um ${y2}um
    select clear
    select area mvpdiff,mvpmos,mvpdiffc
    select save [file join $saved ${name}_diffusion]
    box ${x1}um ${y1}um ${x2}um ${y2}um
    select clear
    select area nwell
    select save [file join $saved ${name}_well]
    select clear

    set diffusion [read_rects [file join $saved ${name}_diffusion.mag]]
    set wells [read_rects [file join $saved ${name}_well.mag]]
    if {$diffusion eq ""} {
        error "$name: no p diffusion above the bottom row"
    }
    set uncovered 0
    foreach rect $diffusion {
        lassign $rect dx1 dy1 dx2 dy2
        incr uncovered [expr {($dx2 - $dx1) * ($dy2 - $dy1)}]
        foreach well $wells {
            lassign $well wx1 wy1 wx2 wy2
            incr uncovered [expr {-max(0, min($dx2, $wx2) - max($dx1, $wx1)) * max(0, min($dy2, $wy2) - max($dy1, $wy1))}]
        }
    }
    return $uncovered
}

# SUBCIRCUIT
proc mirror_test::subcircuit_lines {name pattern} {
    variable folder
    set channel [open [file join $folder schematic $name.spice]]
    set lines [split [read $channel] \n]
    close $channel
    return [lsearch -all -inline -glob $lines $pattern]
}

# Devices are labelled 0 for the reference and k for OUTk. Without a
# reference the labels start at 1.
proc mirror_test::labels {ratios reference} {
    set first [expr {$reference eq "none" ? 1 : 0}]
    return [lrange [kiesel::range [expr {[llength $ratios] + 1}]] $first end]
}

# Devices per group: the bottom row with its dummies, then each island
proc mirror_test::device_tally {name} {
    set tally {}
    foreach line [subcircuit_lines $name X*] {
        dict incr tally [expr {[regexp {^XC(?:DUMMY)?(\d+)\.} $line -> device] ? "island$device" : "bottom"}]
    }
    return $tally
}

proc mirror_test::expected_tally {unit_fingers ratios cascode reference} {
    set fingers [concat [list $unit_fingers] [lmap ratio $ratios {expr {$ratio * $unit_fingers}}]]
    if {$reference eq "none"} {
        set fingers [lrange $fingers 1 end]
    }
    set tally [list bottom [expr {[tcl::mathop::+ {*}$fingers] + 2}]]
    if {$cascode} {
        foreach count $fingers label [labels $ratios $reference] {
            dict set tally island$label [expr {$count + 2}]
        }
    }
    return $tally
}

# Drain nets of the bottom row in finger order, dummies left out
proc mirror_test::bottom_drains {name} {
    return [lmap line [subcircuit_lines $name XM*] {lindex $line 1}]
}

# Fingers per drain net: the middle net of each cascoded device, which is
# TAPk for a tapped output, or else the reference and output nets.
proc mirror_test::expected_drains {unit_fingers ratios cascode taps reference} {
    set drains {}
    foreach label [labels $ratios $reference] {
        set ratio [expr {$label == 0 ? 1 : [lindex $ratios $label-1]}]
        if {$cascode} {
            set net [expr {$taps && $label > 0 ? "TAP$label" : "MID$label"}]
        } else {
            set net [expr {$label == 0 ? "REF" : "OUT$label"}]
        }
        dict set drains $net [expr {$ratio * $unit_fingers}]
    }
    return $drains
}

proc mirror_test::drain_tally {name} {
    set tally {}
    foreach net [bottom_drains $name] {
        dict incr tally $net
    }
    return $tally
}

# nets whose mean finger position is off the row centre
proc mirror_test::off_centre_nets {drains} {
    set centre [expr {([llength $drains] - 1) / 2.0}]
    return [lmap net [lsort -unique $drains] {
        set places [lsearch -all -exact $drains $net]
        if {abs([tcl::mathop::+ {*}$places] / double([llength $places]) - $centre) < 1e-9} continue
        set net
    }]
}

# device lines with another model, W or L than the row they belong to
proc mirror_test::odd_sizes {name type w l cascode_l} {
    set model [kiesel::device_model $type]
    return [lmap line [subcircuit_lines $name X*] {
        set length [expr {[string match XC* $line] ? $cascode_l : $l}]
        if {[llength $line] == 8 && [lrange $line 5 end] eq [list $model W=$w L=$length]} continue
        set line
    }]
}

# Bottom bodies are on the rail. Cascode bodies are on the rail, or on the
# island's own middle net with own wells, which is TAPk on a tapped output.
proc mirror_test::odd_bodies {name rail own taps} {
    return [lmap line [subcircuit_lines $name X*] {
        set body $rail
        if {$own && [regexp {^XC(?:DUMMY)?(\d+)\.} $line -> device]} {
            set body [expr {$taps && $device > 0 ? "TAP$device" : "MID$device"}]
        }
        if {[lindex $line 4] eq $body} continue
        set line
    }]
}

# EXTRACTION
# The cell is read back from its GDS and extracted with Magic. Returns the
# labelled ports, the count of unlabelled nodes and a tally of devices by
# their nets, with source and drain sorted and every unlabelled node read
# as ?.
proc mirror_test::extracted {name} {
    variable folder
    set scratch [file join $folder extract]
    file mkdir $scratch
    set netlist [file join $scratch $name.spice]
    file delete -force $netlist [file join $scratch $name.ext]
    load mirror_test_scratch -silent
    catch {cellname delete $name}
    gds read [file join $folder gds $name.gds]
    if {[cellname list exists $name] ne $name} {
        error "[file join $folder gds $name.gds] holds no cell $name"
    }
    load $name -silent
    extract path $scratch
    try {
        extract all
    } finally {
        extract path none
    }
    ext2spice lvs
    ext2spice -p $scratch -o $netlist

    set channel [open $netlist]
    set lines [split [read $channel] \n]
    close $channel
    set ports [lrange [lindex [lsearch -all -inline -glob $lines .subckt*] 0] 2 end]
    set unlabelled {}
    set tally {}
    foreach line [lsearch -all -inline -glob $lines X*] {
        set nets [lmap net [lrange $line 1 4] {
            if {[string match *#* $net]} {
                lappend unlabelled $net
                set net ?
            }
            set net
        }]
        lassign $nets drain gate source body
        dict incr tally "[lsort [list $drain $source]] $gate $body"
    }
    set tally [lsort [lmap {key count} $tally {string cat $key " " $count}]]
    return [list [lsort $ports] [llength [lsort -unique $unlabelled]] $tally]
}

# LIMITS
foreach {test key value} {
    mirror-width-below-minimum          w             0.415
    mirror-width-above-maximum          w             20.005
    mirror-length-below-minimum         l             0.495
    mirror-length-above-maximum         l             20.005
    mirror-unit-fingers-below-minimum   unit_fingers  1
    mirror-unit-fingers-above-maximum   unit_fingers  201
    mirror-cascode-length-negative      cascode_l     -0.005
    mirror-cascode-length-below-minimum cascode_l     0.495
    mirror-cascode-length-above-maximum cascode_l     20.005
    mirror-bus-width-below-minimum      bus_width     0.315
    mirror-bus-width-above-maximum      bus_width     5.005
    mirror-ring-width-below-minimum     ring_width    0.405
    mirror-ring-width-above-maximum     ring_width    5.005
    mirror-ring-pitch-below-minimum     ring_pitch    0.355
    mirror-ring-pitch-above-maximum     ring_pitch    5.005
} {
    test $test "current_mirror rejects $key $value" \
        -body [list kiesel::current_mirror [mirror_test::parameters $key $value]] \
        -returnCodes error -match glob -result "current_mirror: *'$key'*"
}

# MISSING AND GARBLED PARAMETERS
foreach key {name w ratios unit_fingers} {
    test mirror-missing-[string map {_ -} $key] "current_mirror without $key" \
        -body [list kiesel::current_mirror [dict remove [mirror_test::parameters] $key]] \
        -returnCodes error -match glob -result "current_mirror: missing parameter '$key'"
}

foreach {test key value} {
    mirror-width-not-a-number           w             abc
    mirror-length-off-grid              l             1.003
    mirror-unit-fingers-not-a-number    unit_fingers  four
    mirror-unit-fingers-odd             unit_fingers  5
    mirror-ratios-empty                 ratios        {}
    mirror-ratios-nine                  ratios        {1 1 1 1 1 1 1 1 1}
    mirror-ratios-zero                  ratios        {1 0}
    mirror-ratios-seventeen             ratios        {17 1}
    mirror-ratios-not-a-number          ratios        {1 x}
    mirror-nmos-own-cascode-body        cascode_body  own
    mirror-rail-on-reference            rail          REF
    mirror-rail-on-output               rail          OUT1
    mirror-name-leading-digit           name          1bad
    mirror-type-unknown                 type          x
    mirror-taps-unknown                 taps          yes
    mirror-reference-unknown            reference     mirror
} {
    test $test "current_mirror rejects $key $value" \
        -body [list kiesel::current_mirror [mirror_test::parameters $key $value]] \
        -returnCodes error -match glob -result "current_mirror: *'$key'*"
}

# FORBIDDEN COMBINATIONS
test mirror-taps-without-cascode "taps need the cascode" -body {
    kiesel::current_mirror [mirror_test::parameters taps on cascode off]
} -returnCodes error -match glob -result {current_mirror: parameter 'taps' is on, which needs cascode on}

test mirror-rail-on-tap "the rail can't take a tap's name" -body {
    kiesel::current_mirror [mirror_test::parameters taps on rail TAP2]
} -returnCodes error -match glob -result {current_mirror: *'rail'*}

test mirror-rail-tap-name-without-taps "without taps the name TAP2 is free for the rail" -body {
    kiesel::current_mirror [mirror_test::parameters name mirror_test_tap_rail rail TAP2]
    mirror_test::subcircuit_lines mirror_test_tap_rail .subckt*
} -result {{.subckt mirror_test_tap_rail REF BIAS OUT1 OUT2 TAP2}}

test mirror-unknown-key "current_mirror rejects a key outside its schema" -body {
    kiesel::current_mirror [mirror_test::parameters width 2]
} -returnCodes error -match glob -result {current_mirror: unknown parameter 'width'}

# Unit fingers 2 give the reference and a ratio 1 output one pair each.
test mirror-centroid-two-odd-pairs "centroid can't centre two odd pair counts" -body {
    kiesel::current_mirror [mirror_test::parameters unit_fingers 2 ratios 1 pattern centroid]
} -returnCodes error -match glob -result {current_mirror: *'pattern'*REF, OUT1*centre*}

test mirror-centroid-two-odd-outputs "without a reference the odd pair counts are named by output" -body {
    kiesel::current_mirror [mirror_test::parameters unit_fingers 2 ratios {2 1 3} reference none]
} -returnCodes error -match glob -result {current_mirror: *'pattern'*OUT2, OUT3*centre*}

# FINGER ORDER
test mirror-order-two-odd-pairs "centroid order of {2 2} fails on the centre" -body {
    kiesel::mirror_order {2 2} centroid
} -returnCodes error -match glob -result {current_mirror: *centre*}

test mirror-order-interdigitated-odd-pairs "interdigitated order of {2 2}" -body {
    kiesel::mirror_order {2 2} interdigitated
} -result {0 0 1 1}

test mirror-order-centroid-symmetric "centroid order of {4 4 8} is symmetric and keeps the counts" -body {
    set order [kiesel::mirror_order {4 4 8} centroid]
    list [expr {$order eq [lreverse $order]}] [mirror_test::finger_counts $order 3]
} -result {1 {4 4 8}}

foreach fingers {{4 4 8} {2 4 4} {6 4 8} {4 8 8 8} {8 4 4 12} {2 32} {20 20 20} {4 4 4 4 4 4 4 4 4}} {
    test "mirror-order-centroid-[join $fingers -]" "centroid order of {$fingers}: counts, pairs, centres" -body {
        set order [kiesel::mirror_order $fingers centroid]
        set devices [llength $fingers]
        list [expr {[mirror_test::finger_counts $order $devices] eq $fingers}] \
            [mirror_test::split_pairs $order] [mirror_test::off_centre $order $devices]
    } -result {1 {} {}}
}

# DRAWN MIRRORS
# cases: name, parameters, rail, own wells, cascode length in um
set mirror_cases {
    mirror_test_p_taps {type p w 2 l 1 ratios {1 1} unit_fingers 4 taps on}
        VDD 1 1
    mirror_test_n_taps {type n w 2 l 1 ratios {2 1} unit_fingers 4 taps on pattern interdigitated}
        VSS 0 1
    mirror_test_p_taps_common {type p w 2 l 1 ratios {1 2} unit_fingers 4 taps on cascode_body common}
        VDD 0 1
    mirror_test_n_sink {type n w 2 l 1 ratios {1 2} unit_fingers 4 reference none}
        VSS 0 1
    mirror_test_p_sink_taps {type p w 2 l 1 ratios {2 1 1} unit_fingers 4 reference none taps on}
        VDD 1 1
    mirror_test_n_sink_plain {type n w 2 l 1 ratios {1 3} unit_fingers 2 reference none cascode off pattern interdigitated}
        VSS 0 1
    mirror_test_n_cascode {type n w 2 l 1 cascode_l 0.5 ratios {1 2} unit_fingers 4}
        VSS 0 0.5
    mirror_test_p_own {type p w 2 l 1 ratios {2 1} unit_fingers 4}
        VDD 1 1
    mirror_test_p_common {type p w 2 l 1 ratios {1 1 1} unit_fingers 4 cascode_body common rail AVDD}
        AVDD 0 1
    mirror_test_n_plain {type n w 2 l 1 ratios {1 2} unit_fingers 2 cascode off pattern interdigitated}
        VSS 0 1
}

foreach {name given rail own cascode_l} $mirror_cases {
    set given_all [dict merge {cascode on taps off reference diode pattern centroid} $given]
    set cascode [expr {[dict get $given_all cascode] eq "on"}]
    set taps [expr {[dict get $given_all taps] eq "on"}]
    set reference [dict get $given_all reference]
    set ratios [dict get $given ratios]
    set outputs [lmap index [kiesel::range [llength $ratios]] {string cat OUT [expr {$index + 1}]}]
    set tap_nets [expr {$taps ? [lmap index [kiesel::range [llength $ratios]] {string cat TAP [expr {$index + 1}]}] : {}}]

    test $name-drc-clean "$name draws clean in full DRC" -body {
        kiesel::current_mirror [mirror_test::parameters name $name {*}$given]
        mirror_test::drc_errors $name
    } -result 0

    if {[dict get $given type] eq "p" && $cascode} {
        test $name-well-under-cascodes "$name has n-well under every cascode" -body {
            mirror_test::uncovered_well $name [dict get $given w]
        } -result 0
    }

    test $name-subcircuit-ports "$name ports" -body {
        mirror_test::subcircuit_lines $name .subckt*
    } -result [list [join [concat .subckt $name REF [expr {$cascode ? "BIAS" : ""}] $outputs $tap_nets $rail]]]

    test $name-device-count "$name bottom fingers and islands, two dummies each" -body {
        mirror_test::device_tally $name
    } -result [mirror_test::expected_tally [dict get $given unit_fingers] $ratios $cascode $reference]

    test $name-bottom-drains "$name bottom fingers on each drain net" -body {
        lsort -stride 2 [mirror_test::drain_tally $name]
    } -result [lsort -stride 2 [mirror_test::expected_drains [dict get $given unit_fingers] $ratios $cascode $taps $reference]]

    if {[dict get $given_all pattern] eq "centroid"} {
        test $name-centred "$name every bottom device centred on the row" -body {
            mirror_test::off_centre_nets [mirror_test::bottom_drains $name]
        } -result {}
    }

    test $name-device-sizes "$name model, W and L of every device" -body {
        mirror_test::odd_sizes $name [dict get $given type] [dict get $given w] [dict get $given l] $cascode_l
    } -result {}

    test $name-device-bodies "$name bodies on the rail or the island's middle net" -body {
        mirror_test::odd_bodies $name $rail $own $taps
    } -result {}
}

# EXTRACTED NETS
# The taps are nets of their own, apart from the outputs and the rail, and
# only the reference's middle net is left unlabelled.
test mirror-extract-taps "a tapped mirror extracts with TAP1 and TAP2 as nets of their own" -body {
    mirror_test::extracted mirror_test_p_taps
} -result [list {BIAS OUT1 OUT2 REF TAP1 TAP2 VDD} 1 [lsort {
    {? REF BIAS ? 4} {? ? BIAS ? 2} {? VDD REF VDD 4} {VDD VDD REF VDD 2}
    {OUT1 TAP1 BIAS TAP1 4} {TAP1 TAP1 BIAS TAP1 2} {TAP1 VDD REF VDD 4}
    {OUT2 TAP2 BIAS TAP2 4} {TAP2 TAP2 BIAS TAP2 2} {TAP2 VDD REF VDD 4}}]]

# REF only reaches gates, and each output has its own middle net.
test mirror-extract-sink "a mirror without a reference extracts with REF on the gates alone" -body {
    mirror_test::extracted mirror_test_n_sink
} -result [list {BIAS OUT1 OUT2 REF VSS} 2 [lsort {
    {? VSS REF VSS 12} {VSS VSS REF VSS 2}
    {? OUT1 BIAS VSS 4} {? OUT2 BIAS VSS 8} {? ? BIAS VSS 4}}]]

# Cascodes a fortieth of the bottom devices' length end their islands, and
# the BIAS bus, far short of the bottom row's middle. Every cascode gate
# must still extract on BIAS.
foreach {name type body} {
    mirror_test_n_short_cascodes n common
    mirror_test_p_short_cascodes p own
} {
    test $name-extract "$type mirror, l 20 over cascode_l 0.5, every gate on a port" -body {
        kiesel::current_mirror [mirror_test::parameters name $name type $type w 2 l 20 cascode_l 0.5 \
            ratios {1 1} unit_fingers 4 cascode_body $body]
        lassign [mirror_test::extracted $name] ports unlabelled tally
        set floating [lmap entry $tally {expr {[lindex $entry 2] eq "?" ? $entry : [continue]}}]
        set bias [lmap entry $tally {expr {[lindex $entry 2] eq "BIAS" ? [lindex $entry end] : [continue]}}]
        list $ports $floating [tcl::mathop::+ {*}$bias]
    } -result [list [lsort [list BIAS OUT1 OUT2 REF [dict get {n VSS p VDD} $type]]] {} 18]
}

# The extraction must see a short. Metal 3 across the top edge joins the
# two taps.
test mirror-extract-sees-short "taps joined on metal 3 extract as one net" -body {
    kiesel::current_mirror [mirror_test::parameters name mirror_test_p_short type p ratios {1 1} taps on]
    lassign [mirror_test::cell_box] x1 y1 x2 y2
    box ${x1}um [expr {$y2 - 0.5}]um ${x2}um ${y2}um
    paint m3
    gds write [file join $mirror_test::folder gds mirror_test_p_short.gds]
    set ports [lindex [mirror_test::extracted mirror_test_p_short] 0]
    list [lsearch -all -inline -not -glob $ports TAP*] [llength [lsearch -all -glob $ports TAP*]]
} -result {{BIAS OUT1 OUT2 REF VDD} 1}

# The well check must see a cascode island without n-well.
test mirror-well-check-sees-missing-well "erased n-well over the cascodes is found" -body {
    kiesel::current_mirror [mirror_test::parameters name mirror_test_p_bare type p ratios {1 1 1} cascode_body common]
    lassign [mirror_test::cell_box] x1 y1 x2 y2
    box ${x1}um 3um ${x2}um ${y2}um
    erase nwell
    expr {[mirror_test::uncovered_well mirror_test_p_bare 2] > 0}
} -result 1

drc style $mirror_test::drc_style
namespace delete mirror_test
cleanupTests
