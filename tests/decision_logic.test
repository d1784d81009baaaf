package require tcltest
namespace import -force ::tcltest::*

source [file join $::env(KIESEL_ROOT) tests deck_cases.tcl]

namespace eval decision_test {
    variable runs [dict create]
}

# DECK RUN
# The supply is set to 3.3 V and the waveforms go to the scratch folder
# under the case's name, where the post script reads them. Each case runs
# once and its output is kept for the tests that read it. Options:
# -substitute adds bench changes, and -post 0 leaves out both scripts.
proc decision_test::run {case args} {
    variable runs
    set options [dict merge {-substitute {} -post 1} $args]
    set key [list $case $options]
    if {[dict exists $runs $key]} {
        return [dict get $runs $key]
    }
    set scratch [file join [tcltest::temporaryDirectory] decision_logic]
    file mkdir $scratch
    set waveforms [file join $scratch $case.txt]
    file delete -force $waveforms
    set substitutions [concat [list {{vdd}} 3.3 decision_logic.txt $waveforms] [dict get $options -substitute]]
    lassign [deck_cases::run decision_logic $case control_load_pf 1 -substitute $substitutions \
        -post [dict get $options -post]] values output

    # post script
    if {[dict get $options -post]} {
        set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
        set script [file join $::env(KIESEL_ROOT) benches decision_codes.py]
        if {[catch {exec $python $script $waveforms 2>@1} posted]} {
            regsub {\nchild process exited abnormally$} $posted {} posted
            error "decision_logic: $posted"
        }
        append output \n $posted
    }
    dict set runs $key $output
    return $output
}

# Each figure of a case, in the order given, one value each
proc decision_test::figures {case names args} {
    set output [run $case {*}$args]
    set values {}
    foreach name $names {
        set found [deck_cases::figure $output $name]
        if {[llength $found] != 1} {
            error "$case printed [llength $found] $name values"
        }
        lappend values [lindex $found 0]
    }
    return $values
}

proc decision_test::outside {row value} {
    deck_cases::outside $row [list $value] mdac
}

# ROWS
test decision-rows "both rows hold their figure to zero" -body {
    set rows {}
    foreach name {decision_code_errors decision_overlaps} {
        set row [deck_cases::row $name mdac]
        lappend rows [dict get $row figure] [dict get $row min] [dict get $row max] [dict get $row cell]
    }
    set rows
} -result {decision_logic.code_errors 0 0 decision_logic decision_logic.overlaps 0 0 decision_logic}

# IDEAL STAND-IN
# Latches, decode and break before make as specified, each output through
# 400 ohm into the bench's 0.25 pF. 48 cycles hold 64 windows, 48 codes and
# 48 P1 checks, and 24 handoffs between switches inside P2.
test decision-exact "the ideal stand-in meets both rows" -body {
    lassign [decision_test::figures exact {code_errors overlaps cycles code_checks handoffs}] errors overlaps cycles checks handoffs
    list $errors $overlaps $cycles $checks $handoffs [decision_test::outside decision_code_errors $errors] \
        [decision_test::outside decision_overlaps $overlaps]
} -result {0 0 48 160 24 {} {}}

test decision-exact-timing "the ideal stand-in breaks before it makes and is off before P1" -body {
    lassign [decision_test::figures exact {gap_ns ready_to_control_ns off_before_p1_ns}] gap delay margin
    list [expr {$gap > 0}] [expr {$delay > 0 && $delay < 3}] [expr {$margin > 0}]
} -result {1 1 1}

# The stand-in draws 3.3 V / 33 kohm from VDD
test decision-supply "the bench reads the stand-in's supply current" -body {
    lassign [decision_test::figures exact supply_ua] supply
    expr {abs($supply - 100) < 0.01}
} -result 1

test decision-loads "the bench reads back the loads it wrote" -body {
    decision_test::figures exact {control_load_pf code_load_ff}
} -result {0.25 50}

# BROKEN STAND-INS
# Set from P1's fall on, a latch takes the previous decision that the pair
# still shows. Over the schedule that changes the applied control in 26 of
# the 64 windows and the code at the end of P2 in 18 cycles.
test decision-early "a code taken before ready is counted" -body {
    lassign [decision_test::figures early {code_errors overlaps}] errors overlaps
    list $errors $overlaps [decision_test::outside decision_code_errors $errors]
} -result {44 0 44}

# Without break before make the next switch starts as the last one starts
# to fall, at each of the 24 handoffs
test decision-no-break "switches that make before they break are counted" -body {
    lassign [decision_test::figures no_break {code_errors overlaps gap_ns}] errors overlaps gap
    list $errors $overlaps [expr {$gap < 0}] [decision_test::outside decision_overlaps $overlaps]
} -result {0 24 1 24}

# Swapped, +1 reads 01 and 0 reads 10, so the 36 cycles that end in +1 or 0
# fail and the 12 that end in -1 (00) pass
test decision-swapped "D1 and D0 swapped are counted" -body {
    decision_test::figures swapped {code_errors overlaps}
} -result {36 0}

# LEVELS
# An applied control, or its complement, 1 % of VDD short of its level
# fails each of the 64 windows. A control that is off at 11 % of VDD, or a
# complement at 89 %, also fails the 48 P1 checks, and its switch conducts
# from start to end: three pairs and three switches outside P2. These
# stand-ins sense the other switches at 12 % of VDD, above that level.
test decision-on-low "an applied control at 89 % of VDD is counted" -body {
    decision_test::figures on_low {code_errors overlaps}
} -result {64 0}

test decision-on-b-high "an applied control's complement at 11 % of VDD is counted" -body {
    decision_test::figures on_b_high {code_errors overlaps}
} -result {64 0}

test decision-off-high "a control that is off at 11 % of VDD is counted" -body {
    decision_test::figures off_high {code_errors overlaps}
} -result {112 6}

test decision-off-b-low "the complement of a control that is off at 89 % of VDD is counted" -body {
    decision_test::figures off_b_low {code_errors overlaps}
} -result {112 6}

test decision-inside "every level 1 % of VDD inside its limit passes" -body {
    decision_test::figures inside {code_errors overlaps}
} -result {0 0}

# BROKEN RUNS
test decision-load-changed "a load that differs from the one written voids the run" -body {
    decision_test::run exact -substitute {{CPLUS plus 0 {control_load}} {CPLUS plus 0 0.2p}}
} -returnCodes error -match glob -result {decision_logic: ngspice error on exact: *load_not_as_written*}

test decision-load-dropped "a load line that ngspice drops voids the run without the dropped-line check" -body {
    decision_test::run exact -post 0 -substitute {{CPLUS plus 0 {control_load}} {CPLUS plus 0}}
} -returnCodes error -match glob -result {decision_logic: ngspice error on exact: *cplus*}

test decision-garbled "a stand-in line without a value fails the run" -body {
    decision_test::run garbled
} -returnCodes error -match glob -result {decision_logic: dropped: *cplus_state*}

test decision-no-case "a missing case netlist is an error" -body {
    decision_test::run absent
} -returnCodes error -match glob -result {decision_logic: no case netlist *}

namespace delete decision_test
cleanupTests
