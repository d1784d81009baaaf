package require tcltest
namespace import -force ::tcltest::*

source [file join $::env(KIESEL_ROOT) tests deck_cases.tcl]

namespace eval pair_test {
    variable cells {pair_n_w8 pair_n_w40 pair_n_w200 pair_p_w8 pair_p_w40 pair_p_w200}
    variable tails {}
}

# DECK RUN
# Six offsets, and the load current of every pair against its tail
proc pair_test::run {case args} {
    variable cells
    variable tails
    lassign [deck_cases::run pair_offset $case offset_mv [llength $cells] \
        -substitute {{{vdd}} 3.3} {*}$args] values output
    set tails [deck_cases::figure $output tail_error_pct]
    return $values
}

proc pair_test::misread {values expected} {
    variable cells
    deck_cases::misread $values $expected $cells
}

# EXACT PAIRS
test pair-offset-exact "matched stand-ins read no offset" -body {
    pair_test::misread [pair_test::run exact] {0 0 0 0 0 0}
} -result {}

test pair-tail-exact "the loads of matched stand-ins carry the whole tail" -body {
    pair_test::run exact
    pair_test::misread $pair_test::tails {0 0 0 0 0 0}
} -result {}

# LIMIT AND SIGN
test pair-offset-high "0.51 mV in an NMOS pair reads positive, outside the row" -body {
    set values [pair_test::run offset_high]
    list [pair_test::misread $values {0 0.51 0 0 0 0}] [llength [deck_cases::outside pair_offset $values]]
} -result {{} 1}

test pair-offset-low "0.51 mV in a PMOS pair reads negative, outside the row" -body {
    set values [pair_test::run offset_low]
    list [pair_test::misread $values {0 0 0 0 0 -0.51}] [llength [deck_cases::outside pair_offset $values]]
} -result {{} 1}

# 0.374 uA of 340 uA and 0.044 uA of 40 uA are both 0.11 %
test pair-tail-leak-out "a drain leak beside the device reads 0.11 % high" -body {
    pair_test::run leak_out
    list [pair_test::misread $pair_test::tails {0 0 0.11 0 0 0}] \
        [llength [deck_cases::outside pair_tail $pair_test::tails]]
} -result {{} 1}

test pair-tail-leak-in "a drain leak beside the load reads 0.11 % low" -body {
    pair_test::run leak_in
    list [pair_test::misread $pair_test::tails {0 0 0 -0.11 0 0}] \
        [llength [deck_cases::outside pair_tail $pair_test::tails]]
} -result {{} 1}

# BROKEN NETLISTS AND DECKS
test pair-garbled "a resistor line without a value fails the deck" -body {
    pair_test::run garbled
} -returnCodes error -match glob -result {pair_offset: dropped: *}

# With no tail the pair is off, both drains sit at the supply and the
# offset reads zero. Only the tail figure shows it.
test pair-tail-lost "a tail source without a value reads -100 %, outside the row" -body {
    set values [pair_test::run exact -substitute {{{vdd}} 3.3 {I2 s2 0 100e-6} {I2 s2 0}} -post 0]
    list [pair_test::misread $values {0 0 0 0 0 0}] [deck_cases::outside pair_tail $pair_test::tails]
} -result {{} -100*} -match glob

test pair-tail-lost-dropped "the same tail fails the deck's check for dropped lines" -body {
    pair_test::run exact -substitute {{{vdd}} 3.3 {I2 s2 0 100e-6} {I2 s2 0}}
} -returnCodes error -match glob -result {pair_offset: dropped: *}

test pair-no-p-w40 "a case without pair_p_w40 gives no readings" -body {
    pair_test::run no_p_w40
} -returnCodes error -match glob -result {pair_offset: *}

test pair-no-case "a missing case netlist is an error" -body {
    pair_test::run absent
} -returnCodes error -match glob -result {pair_offset: no case netlist *}

namespace delete pair_test
cleanupTests
