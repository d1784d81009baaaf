package require tcltest
namespace import -force ::tcltest::*

source [file join $::env(KIESEL_ROOT) tests deck_cases.tcl]

namespace eval route_test {
    variable cells {route_short route_long route_m3}
    variable legs {}
    variable shares {}
}

# DECK RUN
# One imbalance per cell, the capacitance of every leg and its share of the
# free fringe
proc route_test::run {case args} {
    variable cells
    variable legs
    variable shares
    set legs {}
    lassign [deck_cases::run route_imbalance $case imbalance_pct [llength $cells] {*}$args] values output
    set shares [deck_cases::figure $output leg_fringe_share]
    if {[llength $shares] != 6} {
        error "route_imbalance: $case printed [llength $shares] leg_fringe_share values, expected 6"
    }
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

# LEGS AGAINST THEIR HAND BOUNDS
# Per micron of wire, area and sidewall give 0.5 x 133.86 + 2 x 50 / 0.8 =
# 191.93 aF on metal 2 and 0.5 x 86.19 + 2 x 74 / 0.9 = 207.54 aF on metal 3,
# and the whole fringe of both edges adds 134.10 aF and 139.70 aF.
proc route_test::share {capacitance wire low fringe} {
    expr {(1000.0 * $capacitance / $wire - $low) / $fringe}
}

test route-leg-equal "each leg's share of the fringe matches the hand bounds" -body {
    route_test::run equal
    set short [route_test::share 5.469 19.86 191.93 134.10]
    set long [route_test::share 67.8 249.86 191.93 134.10]
    set m3 [route_test::share 40.48 149.86 207.5394 139.70]
    deck_cases::misread $route_test::shares [list $short $short $long $long $m3 $m3] {short:P short:N long:P long:N m3:P m3:N} 1e-4
} -result {}

test route-leg-low "legs just below area and sidewall alone lie outside the row" -body {
    route_test::run leg_low
    set low [route_test::share 3.81 19.86 191.93 134.10]
    set long [route_test::share 67.8 249.86 191.93 134.10]
    set m3 [route_test::share 40.48 149.86 207.5394 139.70]
    list [format %.5f $low] \
        [deck_cases::misread $route_test::shares [list $low $low $long $long $m3 $m3] {short:P short:N long:P long:N m3:P m3:N} 1e-5] \
        [llength [deck_cases::outside route_leg $route_test::shares]]
} -result {-0.00065 {} 2}

test route-leg-high "legs just above the whole fringe lie outside the row" -body {
    route_test::run leg_high
    set short [route_test::share 5.469 19.86 191.93 134.10]
    set long [route_test::share 67.8 249.86 191.93 134.10]
    set high [route_test::share 52.1 149.86 207.5394 139.70]
    list [format %.4f $high] \
        [deck_cases::misread $route_test::shares [list $short $short $long $long $high $high] {short:P short:N long:P long:N m3:P m3:N} 1e-5] \
        [llength [deck_cases::outside route_leg $route_test::shares]]
} -result {1.0030 {} 2}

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
