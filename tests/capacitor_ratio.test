package require tcltest
namespace import -force ::tcltest::*

source [file join $::env(KIESEL_ROOT) tests deck_cases.tcl]

namespace eval ratio_test {
    variable banks {pair_small:B binary:C2 binary:C4 binary:C8 stage:CFP stage:CSN stage:CFN pair_minimum:B}
    variable all_banks {
        pair_small:A pair_small:B binary:C1 binary:C2 binary:C4 binary:C8
        stage:CSP stage:CFP stage:CSN stage:CFN pair_minimum:A pair_minimum:B
    }
    variable capacitances {}
    variable excess {}
}

# DECK RUN
# Eight ratios, the capacitance of every bank as the bench prints it, and
# every bank against its kit units, with a 100 fF stand-in for the kit unit
proc ratio_test::run {case args} {
    variable banks
    variable all_banks
    variable capacitances
    variable excess
    set capacitances {}
    set options [dict merge {-include capacitor_ratio_kit_unit.spice} $args]
    lassign [deck_cases::run capacitor_ratio $case ratio_error_pct [llength $banks] {*}$options] values output
    set excess [deck_cases::figure $output bank_excess_pct]
    if {[llength $excess] != [llength $all_banks]} {
        error "capacitor_ratio: $case printed [llength $excess] bank_excess_pct values, expected [llength $all_banks]"
    }
    foreach line [split $output \n] {
        if {[regexp {^cell (\S+) bank (\S+) units \d+ capacitance (\S+) fF$} $line -> cell bank value]} {
            dict set capacitances "$cell $bank" $value
        }
    }
    return $values
}

proc ratio_test::misread {values expected {tolerance ""}} {
    variable banks
    deck_cases::misread $values $expected $banks $tolerance
}

proc ratio_test::misread_excess {expected {tolerance ""}} {
    variable all_banks
    variable excess
    deck_cases::misread $excess $expected $all_banks $tolerance
}

# Banks whose ratio lies outside the ratio row
proc ratio_test::reported {values} {
    variable banks
    set reported {}
    foreach value $values bank $banks {
        if {[llength [deck_cases::outside capacitor_ratio [list $value]]]} {
            lappend reported $bank
        }
    }
    return $reported
}

# EXACT RATIOS
test capacitor-ratio-exact "every bank holds its unit count exactly" -body {
    ratio_test::misread [ratio_test::run exact] {0 0 0 0 0 0 0 0}
} -result {}

# LIMIT AND SIGN
test capacitor-ratio-stage-high "CFP 0.101 % high per unit" -body {
    ratio_test::misread [ratio_test::run stage_high] {0 0 0 0 0.101 0 0 0}
} -result {}

test capacitor-ratio-stage-low "CFP 0.101 % low per unit" -body {
    ratio_test::misread [ratio_test::run stage_low] {0 0 0 0 -0.101 0 0 0}
} -result {}

test capacitor-ratio-binary-apart "C4 0.05 % high, C8 0.2 % low" -body {
    ratio_test::misread [ratio_test::run binary_apart] {0 0 0.05 -0.2 0 0 0 0}
} -result {}

test capacitor-ratio-binary-reversed "C4 0.2 % low, C8 0.05 % high" -body {
    ratio_test::misread [ratio_test::run binary_reversed] {0 0 -0.2 0.05 0 0 0 0}
} -result {}

test capacitor-ratio-minimum-high "cap_pair_minimum B alone 0.101 % high per unit" -body {
    set values [ratio_test::run minimum_high]
    list [ratio_test::misread $values {0 0 0 0 0 0 0 0.101}] \
        [ratio_test::misread_excess {0 0 0 0 0 0 0 0 0 0 0 0.101}] \
        [ratio_test::reported $values]
} -result {{} {} pair_minimum:B}

test capacitor-ratio-minimum-low "cap_pair_minimum B alone 0.101 % low per unit" -body {
    set values [ratio_test::run minimum_low]
    list [ratio_test::misread $values {0 0 0 0 0 0 0 -0.101}] \
        [ratio_test::misread_excess {0 0 0 0 0 0 0 0 0 0 0 -0.101}] \
        [ratio_test::reported $values]
} -result {{} {} pair_minimum:B}

# 100 * (1 / 1.002 - 1) is -0.19960
test capacitor-ratio-reference-high "C1 0.2 % high moves every other binary bank" -body {
    ratio_test::misread [ratio_test::run reference_high] {0 -0.1996 -0.1996 -0.1996 0 0 0 0}
} -result {}

# COUPLING
test capacitor-ratio-coupled "large coupling to nets at AC ground leaves every reading" -body {
    set plain [ratio_test::run binary_apart]
    ratio_test::misread [ratio_test::run coupled] $plain 1e-6
} -result {}

test capacitor-ratio-own-plates "printed capacitance is the bank's own, coupling left out" -body {
    ratio_test::run coupled
    set expected {
        {cap_pair_small A} 400 {cap_pair_small B} 400
        {cap_binary C1} 200 {cap_binary C2} 400 {cap_binary C4} 800.4 {cap_binary C8} 1596.8
        {cap_stage CSP} 800 {cap_stage CFP} 800 {cap_stage CSN} 800 {cap_stage CFN} 800
        {cap_pair_minimum A} 400 {cap_pair_minimum B} 400
    }
    set misread {}
    dict for {bank value} $expected {
        if {![dict exists $ratio_test::capacitances $bank]} {
            lappend misread "$bank missing"
        } elseif {abs([dict get $ratio_test::capacitances $bank] - $value) > 1e-6 * $value} {
            lappend misread "$bank [dict get $ratio_test::capacitances $bank]"
        }
    }
    set misread
} -result {}

# BANKS AGAINST THEIR KIT UNITS
test capacitor-bank-exact "banks of whole units read no excess" -body {
    ratio_test::run exact
    ratio_test::misread_excess {0 0 0 0 0 0 0 0 0 0 0 0}
} -result {}

test capacitor-bank-low "a bank 0.001 % below its units lies outside the row" -body {
    ratio_test::run bank_low
    list [ratio_test::misread_excess {0 0 0 -0.001 0 0 0 0 0 0 0 0} 1e-6] \
        [llength [deck_cases::outside capacitor_bank $ratio_test::excess]]
} -result {{} 1}

test capacitor-bank-high "a bank 10.01 % above its units lies outside the row" -body {
    ratio_test::run bank_high
    list [ratio_test::misread_excess {0 0 0 0 0 0 0 0 0 10.01 0 0} 1e-6] \
        [llength [deck_cases::outside capacitor_bank $ratio_test::excess]]
} -result {{} 1}

# One extra femtofarad on the 2 um kit unit alone puts both banks of
# cap_pair_minimum 100 (400 / 404 - 1) = -0.990099 % below their units.
test capacitor-bank-minimum-unit "cap_pair_minimum is read against the 2 um kit unit" -body {
    set values [ratio_test::run exact -substitute [list \
        {XU2 tu2 bu2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2} \
        "XU2 tu2 bu2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2\nCU2 tu2 bu2 1f"]]
    list [ratio_test::misread $values {0 0 0 0 0 0 0 0}] \
        [ratio_test::misread_excess {0 0 0 0 0 0 0 0 0 0 -0.990099 -0.990099}] \
        [llength [deck_cases::outside capacitor_bank $ratio_test::excess]]
} -result {{} {} 2}

test capacitor-bank-garbled "without the dropped-line check the garbled C4 still fails its bank row" -body {
    ratio_test::run garbled -post 0
    deck_cases::outside capacitor_bank $ratio_test::excess
} -result {-0.05}

test capacitor-bank-no-unit "a run without the kit unit gives no readings" -body {
    ratio_test::run exact -include {}
} -returnCodes error -match glob -result {capacitor_ratio: *}

# BROKEN NETLISTS
test capacitor-ratio-no-binary "a case without cap_binary gives no readings" -body {
    ratio_test::run no_binary
} -returnCodes error -match glob -result {capacitor_ratio: *}

test capacitor-ratio-no-pair-minimum "a case without cap_pair_minimum gives no readings" -body {
    ratio_test::run no_pair_minimum
} -returnCodes error -match glob -result {capacitor_ratio: ngspice failed on no_pair_minimum: *unknown subckt*}

test capacitor-ratio-garbled-reference "C1 without a value gives no readings" -body {
    ratio_test::run garbled_reference
} -returnCodes error -match glob -result {capacitor_ratio: *}

# Part of C4 has no value. Read without it, C4 would be 0.05 % low and pass.
test capacitor-ratio-garbled "a capacitor line without a value gives no readings" -body {
    ratio_test::run garbled
} -returnCodes error -match glob -result {capacitor_ratio: *}

# Part of bank B of cap_pair_minimum has no value. Read without it, B would
# be 0.05 % low and pass.
test capacitor-ratio-garbled-minimum "a line of cap_pair_minimum without a value gives no readings" -body {
    ratio_test::run garbled_minimum
} -returnCodes error -match glob -result {capacitor_ratio: dropped: *}

test capacitor-ratio-no-case "a missing case netlist is an error" -body {
    ratio_test::run absent
} -returnCodes error -match glob -result {capacitor_ratio: no case netlist *}

namespace delete ratio_test
cleanupTests
