package require tcltest
namespace import -force ::tcltest::*

source [file join $::env(KIESEL_ROOT) tests deck_cases.tcl]

namespace eval comparator_test {
    variable runs [dict create]
    variable cases [file join $::env(KIESEL_ROOT) tests cases]
}

# DECK RUN
# The supply that the sign-off tool fills in is set to 3.3 V. Both
# testbenches run on the stand-ins of tests/cases/comparator_*.spice, the
# decision testbench with the clock stand-in. Each case runs once.
proc comparator_test::output {bench case} {
    variable runs
    variable cases
    set key [list $bench $case]
    if {![dict exists $runs $key]} {
        set options [list -substitute {{{vdd}} 3.3} -netlist [file join $cases comparator_$case.spice]]
        if {$bench eq "comparator_decision"} {
            lappend options -include comparator_clock.spice
            set figure ready_violations
        } else {
            set figure high_mv
        }
        lassign [deck_cases::run $bench $case $figure 1 {*}$options] values output
        dict set runs $key $output
    }
    dict get $runs $key
}

proc comparator_test::figure {bench case name} {
    set values [deck_cases::figure [output $bench $case] $name]
    if {[llength $values] != 1} {
        error "$case printed [llength $values] $name values"
    }
    lindex $values 0
}

proc comparator_test::offset {case name} {
    figure comparator_offset $case $name
}

proc comparator_test::decision {case name} {
    figure comparator_decision $case $name
}

# Trip point errors of a case away from the stand-in's offset by more than
# half the final bracket
proc comparator_test::missed_trip {case offset_mv} {
    set half [expr {[offset $case bracket_mv] / 2}]
    set missed {}
    foreach name {high_mv low_mv} {
        set value [offset $case $name]
        if {abs($value - $offset_mv) > $half} {
            lappend missed "$name $value"
        }
    }
    return $missed
}

# ROWS
test comparator-row-offset-high "the upper comparator's 3-sigma row reads the offset testbench" -body {
    set row [deck_cases::row comparator_offset_high mdac]
    list [dict get $row figure] [dict get $row max] [dict get $row samples] [dict get $row statistic] [dict get $row cell]
} -result {offset.high_mv 50 40 3sigma comparator}

test comparator-row-threshold-low "the lower comparator's nominal row reads the offset testbench" -body {
    set row [deck_cases::row comparator_threshold_low mdac]
    list [dict get $row figure] [dict get $row min] [dict get $row max] [dict get $row cell]
} -result {offset.low_mv -50 50 comparator}

test comparator-row-ready-order "the ready order row reads the decision testbench" -body {
    set row [deck_cases::row comparator_ready_order mdac]
    list [dict get $row figure] [dict get $row min] [dict get $row max] [dict get $row cell]
} -result {comparator_decision.ready_violations 0 0 comparator}

# OFFSET TESTBENCH
test comparator-offset-found "a 12.3 mV offset is found within the search's bracket" -body {
    comparator_test::missed_trip known 12.3
} -result {}

test comparator-offset-bracket "nine halvings of 120 mV and one more step" -body {
    deck_cases::misread [list [comparator_test::offset known bracket_mv]] 0.1171875 bracket_mv 1e-5
} -result {}

test comparator-offset-network "the stand-in's gates read back as four to one, attenuated to 0.9" -body {
    set names {ratio_high ratio_low attenuation_high attenuation_low}
    deck_cases::misread [lmap name $names {comparator_test::offset known $name}] {0.25 0.25 0.9 0.9} $names
} -result {}

test comparator-offset-levels "the reference model's levels at the end of P1" -body {
    set names {reference_p_v reference_n_v vcm_v}
    deck_cases::misread [lmap name $names {comparator_test::offset known $name}] {2.15 1.15 1.65} $names
} -result {}

test comparator-offset-past "an offset of 50.4 mV lies outside both threshold rows" -body {
    list [comparator_test::missed_trip past 50.4] \
        [llength [deck_cases::outside comparator_threshold_high [list [comparator_test::offset past high_mv]] mdac]] \
        [llength [deck_cases::outside comparator_threshold_low [list [comparator_test::offset past low_mv]] mdac]]
} -result {{} 1 1}

test comparator-offset-inside "an offset of 49.6 mV lies inside both threshold rows" -body {
    list [comparator_test::missed_trip inside 49.6] \
        [deck_cases::outside comparator_threshold_high [list [comparator_test::offset inside high_mv]] mdac] \
        [deck_cases::outside comparator_threshold_low [list [comparator_test::offset inside low_mv]] mdac]
} -result {{} {} {}}

# An ideal comparator tried exactly at its trip point holds its outputs at
# half VDD.
test comparator-offset-undecided "a step that ends undecided voids the run" -body {
    comparator_test::output comparator_offset exact
} -returnCodes error -match glob -result {*step_left_undecided*}

test comparator-offset-late "outputs still settling at the end of a step void the run" -body {
    comparator_test::output comparator_offset ready_early
} -returnCodes error -match glob -result {*step_left_undecided*}

test comparator-offset-garbled "a stand-in with a broken line fails" -body {
    comparator_test::output comparator_offset garbled
} -returnCodes error -match glob -result {*ngspice failed on garbled*}

# DECISION TESTBENCH
# Ready passes 70 % of VDD 1.2 ns after LATCH crosses half VDD, and LATCH
# rises 4.32 ns after CLK falls.
test comparator-decision-exact "an ideal comparator shows every decision before its ready" -body {
    set names {ready_violations clk_to_ready_ns latch_to_ready_ns}
    deck_cases::misread [lmap name $names {comparator_test::decision exact $name}] {0 5.534 1.214} $names 0.01
} -result {}

test comparator-decision-exact-row "the ideal comparator meets the ready order row" -body {
    deck_cases::outside comparator_ready_order [list [comparator_test::decision exact ready_violations]] mdac
} -result {}

test comparator-decision-loads "input loads and reference levels as written" -body {
    set names {input_load_pf reference_p_v reference_n_v vcm_v}
    deck_cases::misread [lmap name $names {comparator_test::decision exact $name}] {1.97192 2.15 1.15 1.65} $names
} -result {}

# Of the three timed decisions each comparator changes twice, and on each
# change ready rises before OUT has settled.
test comparator-decision-ready-early "ready ahead of the outputs counts once per change" -body {
    set count [comparator_test::decision ready_early ready_violations]
    list $count [deck_cases::outside comparator_ready_order [list $count] mdac]
} -result {4 4}

# The 12.3 mV offset puts both 1 mV inputs of each comparator on one side.
# The upper one misses its first decision, the lower one its last two.
test comparator-decision-wrong "a wrong decision counts as a violation" -body {
    comparator_test::decision known ready_violations
} -result 3

test comparator-decision-garbled "a stand-in with a broken line fails" -body {
    comparator_test::output comparator_decision garbled
} -returnCodes error -match glob -result {*ngspice failed on garbled*}

cleanupTests
