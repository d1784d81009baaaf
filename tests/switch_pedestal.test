package require tcltest
namespace import -force ::tcltest::*

source [file join $::env(KIESEL_ROOT) tests deck_cases.tcl]

namespace eval pedestal_test {
    variable samples {}
}

# DECK RUN
# One pedestal, and the held capacitance of both sides
proc pedestal_test::run {case args} {
    variable samples
    lassign [deck_cases::run switch_pedestal $case pedestal_mv 1 -substitute {{{vdd}} 3.3} {*}$args] values output
    set samples [deck_cases::figure $output sample_pf]
    if {[llength $samples] != 2} {
        error "switch_pedestal: $case printed [llength $samples] sample_pf values, expected 2"
    }
    return $values
}

# IDEAL SWITCH
test pedestal-ideal "an ideal switch holds its input" -body {
    deck_cases::misread [pedestal_test::run exact] {0} {pedestal} 1e-4
} -result {}

# 10 fC into 1.05 pF
test pedestal-sample-ideal "the held node reads the capacitor and the junction" -body {
    pedestal_test::run exact
    deck_cases::misread $pedestal_test::samples {1.05 1.05} {P N} 1e-4
} -result {}

# LIMITS OF THE HELD CAPACITANCE
test pedestal-sample-low "a held node 0.2 % below the capacitor lies outside the row" -body {
    pedestal_test::run sample_low
    list [deck_cases::misread $pedestal_test::samples {0.998 0.998} {P N} 1e-4] \
        [llength [deck_cases::outside switch_sample $pedestal_test::samples]]
} -result {{} 2}

test pedestal-sample-high "a held node of 1.301 pF lies outside the row" -body {
    pedestal_test::run sample_high
    list [deck_cases::misread $pedestal_test::samples {1.301 1.301} {P N} 1e-4] \
        [llength [deck_cases::outside switch_sample $pedestal_test::samples]]
} -result {{} 2}

# BROKEN NETLISTS AND DECKS
test pedestal-garbled "a junction line without a value fails the deck" -body {
    pedestal_test::run garbled
} -returnCodes error -match glob -result {switch_pedestal: dropped: *}

# With CP gone the held node keeps only the 50 fF junction.
test pedestal-capacitor-lost "a sampling capacitor without a value reads far outside the row" -body {
    pedestal_test::run exact -substitute {{{vdd}} 3.3 {CP outp 0 {sample}} {CP outp 0}} -post 0
    list [format %.3f [lindex $pedestal_test::samples 0]] [llength [deck_cases::outside switch_sample $pedestal_test::samples]]
} -result {0.050 1}

test pedestal-no-case "a missing case netlist is an error" -body {
    pedestal_test::run absent
} -returnCodes error -match glob -result {switch_pedestal: no case netlist *}

namespace delete pedestal_test
cleanupTests
