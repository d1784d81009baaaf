package require tcltest
namespace import -force ::tcltest::*

source [file join $::env(KIESEL_ROOT) tests deck_cases.tcl]

namespace eval route_test {
    variable cells {route_short route_long route_m3}
    variable legs {}
}

# DECK RUN
# One imbalance per cell, and the capacitance of every leg
proc route_test::run {case} {
    variable cells
    variable legs
    set legs {}
    lassign [deck_cases::run route_imbalance $case imbalance_pct [llength $cells]] values output
    foreach line [split $output \n] {
        if {[regexp {^cell (\S+) leg (\S+) capacitance (\S+) fF$} $line -> cell leg value]} {
            dict set legs "$cell $leg" $value
        }
    }
    return $values
}

proc route_test::misread {values expected {tolerance ""}} {
    variable cells
    deck_cases::misread $values $expected $cells $tolerance
}

# Leg capacitances of the last run away from the expected ones by more than 1e-6 relative
proc route_test::legs_off {expected} {
    variable legs
    set off {}
    dict for {leg value} $expected {
        if {![dict exists $legs $leg]} {
            lappend off "$leg missing"
        } elseif {abs([dict get $legs $leg] - $value) > 1e-6 * $value} {
            lappend off "$leg [dict get $legs $leg]"
        }
    }
    return $off
}

# EQUAL LEGS
test route-imbalance-equal "equal legs read zero in every cell" -body {
    route_test::misread [route_test::run equal] {0 0 0}
} -result {}

# The other leg sits at AC ground, so the coupling adds to each leg.
test route-imbalance-equal-legs "each leg reads its capacitance to VSS plus the coupling" -body {
    route_test::run equal
    route_test::legs_off {
        {route_short P} 5.469 {route_short N} 5.469
        {route_long P} 67.8 {route_long N} 67.8
        {route_m3 P} 40.48 {route_m3 N} 40.48
    }
} -result {}

# LIMIT AND SIGN
test route-imbalance-p-high "leg P 1.01 % high in route_long" -body {
    route_test::misread [route_test::run p_high] {0 1.01 0}
} -result {}

test route-imbalance-n-high "leg N 1.01 % high in route_m3 reads negative" -body {
    route_test::misread [route_test::run n_high] {0 0 -1.01}
} -result {}

# COUPLING
test route-imbalance-coupled "large coupling and unequal legs to VSS read exactly" -body {
    route_test::misread [route_test::run coupled] {0.5 1.01 -0.4} 1e-6
} -result {}

test route-imbalance-coupled-legs "coupled legs read back exactly" -body {
    route_test::run coupled
    route_test::legs_off {
        {route_short P} 1002.5 {route_short N} 997.5
        {route_long P} 68.3434 {route_long N} 67.6566
        {route_m3 P} 4990 {route_m3 N} 5010
    }
} -result {}

# BROKEN NETLISTS
test route-imbalance-no-m3 "a case without route_m3 gives no readings" -body {
    route_test::run no_m3
} -returnCodes error -match glob -result {route_imbalance: *}

# Part of leg N has no VSS node. Read without it, route_long would be 0.74 % high and pass.
test route-imbalance-garbled "a capacitor line without a node gives no readings" -body {
    route_test::run garbled
} -returnCodes error -match glob -result {route_imbalance: *}

test route-imbalance-no-case "a missing case netlist is an error" -body {
    route_test::run absent
} -returnCodes error -match glob -result {route_imbalance: no case netlist *}

namespace delete route_test
cleanupTests
