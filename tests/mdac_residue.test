package require tcltest
namespace import -force ::tcltest::*

source [file join $::env(KIESEL_ROOT) tests deck_cases.tcl]

namespace eval mdac_residue_test {
    variable runs [dict create]
    variable root $::env(KIESEL_ROOT)
}

# DECK RUN
# The supply that the sign-off tool fills in is set to 3.3 V, and the load
# comes from the stand-in in place of build/stage. A run is named by its
# case and form (0 for CI, 1 for the long ramp, 2 beside the thresholds),
# and each runs once.
proc mdac_residue_test::output {case {form 0}} {
    variable runs
    set key [expr {$form == 0 ? $case : "${case}_form_$form"}]
    if {![dict exists $runs $key]} {
        set substitutions [list {{vdd}} 3.3 {.include build/stage/stage_load.spice} {} {.param form = 0 } ".param form = $form "]
        lassign [deck_cases::run mdac_residue $case error_mv 1 -substitute $substitutions \
            -netlist [file join $::env(KIESEL_ROOT) tests cases mdac_residue_$case.spice]] values output
        dict set runs $key $output
    }
    dict get $runs $key
}

proc mdac_residue_test::figure {case name {form 0}} {
    set values [deck_cases::figure [output $case $form] $name]
    if {[llength $values] != 1} {
        error "$case printed [llength $values] $name values"
    }
    lindex $values 0
}

# The post script on a copy of the run's log, its code error
proc mdac_residue_test::code_error {case {form 0}} {
    variable root
    set folder [file join [tcltest::temporaryDirectory] mdac_residue ${case}_form_$form]
    file mkdir $folder
    set log [file join $folder run.log]
    set channel [open $log w]
    puts -nonewline $channel [output $case $form]
    close $channel
    set printed [exec $::env(PYTHON_EXE) [file join $root benches residue_codes.py] $log 2>@1]
    set values [deck_cases::figure $printed code_error_lsb]
    if {[llength $values] != 1} {
        error "$case: the post script printed [llength $values] code errors"
    }
    lindex $values 0
}

# ROWS
test mdac_residue-rows "the three residue rows read the testbench and hold the stage" -body {
    lmap name {residue_error rsd_codes overload_recovery} {
        set row [deck_cases::row $name mdac]
        list [dict get $row figure] [dict get $row max] [dict get $row cell]
    }
} -result {{residue.error_mv 2.0 mdac_stage} {residue.code_error_lsb 1.0 mdac_stage} {residue.recovery_error_mv 2.0 mdac_stage}}

# IDEAL STAGE
test mdac_residue-exact "an ideal stage reads no error at any sample" -body {
    set names {error_mv recovery_error_mv samples}
    deck_cases::misread [lmap name $names {mdac_residue_test::figure exact $name}] {0 0 5} $names
} -result {}

test mdac_residue-exact-codes "an ideal stage's samples give the ideal converter's codes" -body {
    mdac_residue_test::code_error exact
} -result 0

test mdac_residue-levels "the CI form's levels in their order, then the over-range pair" -body {
    lmap index {1 2 3 4 5} {mdac_residue_test::figure exact sample_${index}_level_v}
} -result {-1.05 0.21 0.2625 1.5 -1}

test mdac_residue-decisions "each level's decision as D1 D0 gave it" -body {
    lmap index {1 2 3 4 5} {mdac_residue_test::figure exact sample_${index}_decision}
} -result {-1 0 1 1 -1}

test mdac_residue-long "the long form steps the 41 levels of the ramp, then the pair" -body {
    set levels [lmap index {1 2 21 40 41 42 43} {mdac_residue_test::figure exact sample_${index}_level_v 1}]
    list [mdac_residue_test::figure exact samples 1] $levels [expr {[mdac_residue_test::figure exact error_mv 1] < 1e-6}]
} -result {43 {-1.05 -0.9975 0 0.9975 1.05 1.5 -1} 1}

test mdac_residue-thresholds "the form beside the thresholds has four levels and no pair" -body {
    set levels [lmap index {1 2 3 4} {mdac_residue_test::figure exact sample_${index}_level_v 2}]
    list [mdac_residue_test::figure exact samples 2] $levels \
        [llength [deck_cases::figure [mdac_residue_test::output exact 2] recovery_error_mv]]
} -result {4 {0.2625 0.21 -0.21 -0.2625} 0}

# Each array holds 60 units of c_sample / 8 (123.245 fF).
test mdac_residue-arrays "both arrays read back at 60 units of the sizing's unit" -body {
    set names {stage_array_pf load_array_pf}
    deck_cases::misread [lmap name $names {mdac_residue_test::figure exact $name}] {7.3947 7.3947} $names 1e-4
} -result {}

test mdac_residue-start "the output common mode and the CMFB node at the start" -body {
    set names {start_common_v start_cmfb_v cmfb_drift_mv}
    deck_cases::misread [lmap name $names {mdac_residue_test::figure exact $name}] {1.65 1.0 0} $names 1e-4
} -result {}

# LIMITS
test mdac_residue-past "2.01 mV at every sample lies outside the residue and recovery rows" -body {
    set error [mdac_residue_test::figure past error_mv]
    set recovery [mdac_residue_test::figure past recovery_error_mv]
    list [deck_cases::misread [list $error $recovery] {2.01 2.01} {error recovery} 1e-5] \
        [deck_cases::outside residue_error [list $error] mdac] [deck_cases::outside overload_recovery [list $recovery] mdac]
} -result {{} 2.01 2.01}

test mdac_residue-inside "1.99 mV at every sample lies inside both rows" -body {
    set error [mdac_residue_test::figure inside error_mv]
    set recovery [mdac_residue_test::figure inside recovery_error_mv]
    list [deck_cases::misread [list $error $recovery] {1.99 1.99} {error recovery} 1e-5] \
        [deck_cases::outside residue_error [list $error] mdac] [deck_cases::outside overload_recovery [list $recovery] mdac]
} -result {{} {} {}}

test mdac_residue-worst-first "the largest error is found at the first sample" -body {
    list [mdac_residue_test::figure worst_first sample_1_error_mv] [mdac_residue_test::figure worst_first error_mv]
} -result {1.7 1.7}

test mdac_residue-worst-last "the largest error is found at the last counted sample" -body {
    list [mdac_residue_test::figure worst_last sample_3_error_mv] [mdac_residue_test::figure worst_last error_mv]
} -result {1.7 1.7}

test mdac_residue-over-range "the over-range sample is left out of the residue error" -body {
    set names {sample_4_error_mv error_mv recovery_error_mv}
    deck_cases::misread [lmap name $names {mdac_residue_test::figure over_range $name}] {5 0 0} $names
} -result {}

# One code of the back end is 2 Vref / 512 of residue. At 0 V, on the long
# ramp, the ideal code lies on an edge, so 2.5 codes read two codes off and
# 1.5 codes one.
test mdac_residue-code-past "two codes off lies outside the RSD code row" -body {
    set error [mdac_residue_test::code_error code_past 1]
    list $error [deck_cases::outside rsd_codes [list $error] mdac]
} -result {2 2}

test mdac_residue-code-inside "one code off lies inside the RSD code row" -body {
    set error [mdac_residue_test::code_error code_inside 1]
    list $error [deck_cases::outside rsd_codes [list $error] mdac]
} -result {1 {}}

# The residue is judged against the decision that the stage took, so only
# the code row sees a wrong decision whose residue follows it.
test mdac_residue-wrong-decision "a decision of 0 at 1.5 V passes the residue row and fails the code row" -body {
    set error [mdac_residue_test::figure wrong_decision error_mv]
    set codes [mdac_residue_test::code_error wrong_decision]
    list [mdac_residue_test::figure wrong_decision sample_4_decision] [deck_cases::outside residue_error [list $error] mdac] \
        $codes [llength [deck_cases::outside rsd_codes [list $codes] mdac]]
} -result {0 {} 256 1}

# SELF-CHECKS
test mdac_residue-reference-loaded "a reference 100 mV low voids the run" -body {
    mdac_residue_test::output reference_loaded
} -returnCodes error -match glob -result {*level_not_as_applied*}

test mdac_residue-code-unreadable "a D0 at half VDD voids the run" -body {
    mdac_residue_test::output code_unreadable
} -returnCodes error -match glob -result {*decision_code_unreadable*}

test mdac_residue-unit-missing "an array without its last unit fails the run" -body {
    mdac_residue_test::output unit_missing
} -returnCodes error -match glob -result {*xc60*}

# The fault feedback_unit_shrunk must reach the residue row, so a shrunk
# unit passes the array check.
test mdac_residue-unit-shrunk "an array with one shrunk unit passes the array check" -body {
    deck_cases::misread [list [mdac_residue_test::figure unit_shrunk stage_array_pf]] 7.37955 stage_array_pf 1e-4
} -result {}

test mdac_residue-garbled "a stand-in with a broken line fails" -body {
    mdac_residue_test::output garbled
} -returnCodes error -match glob -result {*ngspice failed on garbled*}

namespace delete mdac_residue_test
cleanupTests
