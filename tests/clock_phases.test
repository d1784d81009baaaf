package require tcltest
namespace import -force ::tcltest::*

source [file join $::env(KIESEL_ROOT) tests deck_cases.tcl]

namespace eval clock_test {
    variable runs {}
}

# DECK RUN
# The supply that the sign-off tool fills in is set to 3.3 V. Each case runs
# once, and its whole output is kept for the figures that the tests read.
proc clock_test::output {case args} {
    variable runs
    set key [list $case {*}$args]
    if {![dict exists $runs $key]} {
        lassign [deck_cases::run clock_phases $case nonoverlap_ns 1 -substitute {{{vdd}} 3.3} {*}$args] values output
        dict set runs $key $output
    }
    dict get $runs $key
}

# The one value of a figure in a case's run
proc clock_test::figure {case name args} {
    set values [deck_cases::figure [output $case {*}$args] $name]
    if {[llength $values] != 1} {
        error "$case printed [llength $values] $name values"
    }
    lindex $values 0
}

# Figures of a case away from their hand values by more than 1 ps or 0.001
proc clock_test::misread {case names expected} {
    set values {}
    foreach name $names {
        lappend values [figure $case $name]
    }
    deck_cases::misread $values $expected $names 0.001
}

proc clock_test::outside {row case name} {
    deck_cases::outside $row [list [figure $case $name]] mdac
}

# ROWS
test clock-row-nonoverlap "the non-overlap row is read from the mdac configuration" -body {
    set row [deck_cases::row clock_nonoverlap mdac]
    list [dict get $row figure] [dict get $row min] [dict get $row cell]
} -result {clock_phases.nonoverlap_ns 1.5 clock_phases}

test clock-row-lead "the lead row is read from the mdac configuration" -body {
    set row [deck_cases::row clock_p1e_lead mdac]
    list [dict get $row figure] [dict get $row min] [dict get $row cell]
} -result {clock_phases.p1e_lead_ns 0.5 clock_phases}

test clock-row-overlap "the complement row is read from the mdac configuration" -body {
    set row [deck_cases::row clock_complement_overlap mdac]
    list [dict get $row figure] [dict get $row max] [dict get $row cell]
} -result {clock_phases.complement_overlap_ns 0.2 clock_phases}

# EXACT STAND-IN
# Ramps of 0.5 ns cross 10 % and 90 % 0.05 ns from their ends, and CLK
# crosses half VDD 0.1 ns into its edge. After the falling edge P1EB is at
# 90 % at 1.05 ns, P1 leaves 90 % at 2.05 ns, P1B reaches 90 % at 2.55 ns,
# P2B leaves 90 % at 4.55 ns and LATCH leaves 10 % at 3.05 ns. After the
# rising edge P2B is at 90 % at 1.05 ns, LATCH at 10 % at 0.95 ns, and
# P1B and P1EB leave 90 % at 3.05 ns.
test clock-exact-rows "gaps, lead, overlap and the delay to P2" -body {
    clock_test::misread exact {nonoverlap_ns p1e_lead_ns complement_overlap_ns clk_to_p2_ns} {2 1 0 4.75}
} -result {}

test clock-exact-gaps "each of the four gaps" -body {
    clock_test::misread exact {gap_p1_p2_ns gap_p1e_p2_ns gap_p2_p1_ns gap_p2_p1e_ns} {2 3.5 2 2}
} -result {}

test clock-exact-latch "LATCH 0.5 ns after the P1 pair is off and 2.1 ns before it starts on" -body {
    clock_test::misread exact {latch_violations latch_after_p1_ns latch_before_p1_ns} {0 0.5 2.1}
} -result {}

test clock-exact-edges "half VDD crossings from each clock edge" -body {
    clock_test::misread exact {p1e_fall_ns p1eb_rise_ns p1_fall_ns p1b_rise_ns p2b_fall_ns latch_rise_ns
        p2_fall_ns p2b_rise_ns latch_fall_ns p1b_fall_ns p1_rise_ns p1eb_fall_ns p1e_rise_ns} \
        {0.65 0.75 2.15 2.25 4.65 3.15 0.65 0.75 0.65 3.15 3.25 3.15 3.25}
} -result {}

test clock-exact-p1-edge "P1 and P1B take 0.4 ns from 10 % to 90 %" -body {
    clock_test::misread exact p1_edge_ns 0.4
} -result {}

# The stand-in's sources, not VDD, charge the loads.
test clock-exact-loads "every load reads back its capacitance and the supply draws nothing" -body {
    set names {load_p1_pf load_p1b_pf load_p1e_pf load_p1eb_pf load_p2_pf load_p2b_pf load_latch_pf}
    set values [lmap name $names {clock_test::figure exact $name}]
    concat [deck_cases::misread $values {1 1 0.5 0.5 1 1 0.2} $names 0.01] \
        [deck_cases::misread [clock_test::figure exact supply_ma] 0 supply_ma]
} -result {}

test clock-exact-inside "the exact stand-in meets the three rows" -body {
    concat [clock_test::outside clock_nonoverlap exact nonoverlap_ns] \
        [clock_test::outside clock_p1e_lead exact p1e_lead_ns] \
        [clock_test::outside clock_complement_overlap exact complement_overlap_ns]
} -result {}

# NON-OVERLAP
test clock-overlap "P2B falling 0.5 ns before the P1 pair is off reads -0.5 ns" -body {
    list [clock_test::misread overlap nonoverlap_ns -0.5] [clock_test::outside clock_nonoverlap overlap nonoverlap_ns]
} -result {{} -0.5}

test clock-gap-fall-low "1.49 ns from P1 to P2 in the first period lies outside the row" -body {
    list [clock_test::misread gap_fall_low {nonoverlap_ns gap_p1_p2_ns gap_p2_p1_ns} {1.49 1.49 2}] \
        [clock_test::outside clock_nonoverlap gap_fall_low nonoverlap_ns]
} -result {{} 1.49}

test clock-gap-rise-low "1.49 ns from P2 to P1 in the second period lies outside the row" -body {
    list [clock_test::misread gap_rise_low {nonoverlap_ns gap_p1_p2_ns gap_p2_p1_ns} {1.49 2 1.49}] \
        [clock_test::outside clock_nonoverlap gap_rise_low nonoverlap_ns]
} -result {{} 1.49}

test clock-gap-early-low "1.49 ns from P2 to P1E lies outside the row" -body {
    list [clock_test::misread gap_early_low {nonoverlap_ns gap_p2_p1_ns gap_p2_p1e_ns} {1.49 2 1.49}] \
        [clock_test::outside clock_nonoverlap gap_early_low nonoverlap_ns]
} -result {{} 1.49}

test clock-gap-inside "1.51 ns from P1 to P2 meets the row" -body {
    list [clock_test::misread gap_inside nonoverlap_ns 1.51] [clock_test::outside clock_nonoverlap gap_inside nonoverlap_ns]
} -result {{} {}}

# After the falling edge P1 reaches 10 % at 2.7 ns, P1E at 1.2 ns and P2
# leaves it at 4.4 ns, and P1B leaves 10 % at 2.15 ns. After the rising
# edge P2 reaches 10 % at 1.15 ns and P1E leaves it at 2.95 ns. Each is
# later or earlier than the other output of its pair.
test clock-phase-decides "the other output of each pair decides its change" -body {
    clock_test::misread phase_decides {nonoverlap_ns gap_p1_p2_ns gap_p1e_p2_ns gap_p2_p1_ns gap_p2_p1e_ns
        p1e_lead_ns complement_overlap_ns clk_to_p2_ns latch_after_p1_ns} {1.7 1.7 3.2 1.9 1.8 0.95 0.15 4.5 0.35}
} -result {}

# LEAD
test clock-lead-reversed "P1E falling 0.4 ns after P1 reads a lead of -0.9 ns" -body {
    list [clock_test::misread lead_reversed {p1e_lead_ns gap_p1e_p2_ns nonoverlap_ns} {-0.9 1.6 1.6}] \
        [clock_test::outside clock_p1e_lead lead_reversed p1e_lead_ns]
} -result {{} -0.9}

test clock-lead-low-first "a lead of 0.49 ns in the first period lies outside the row" -body {
    list [clock_test::misread lead_low_first p1e_lead_ns 0.49] [clock_test::outside clock_p1e_lead lead_low_first p1e_lead_ns]
} -result {{} 0.49}

test clock-lead-low-second "a lead of 0.49 ns in the second period lies outside the row" -body {
    list [clock_test::misread lead_low_second p1e_lead_ns 0.49] [clock_test::outside clock_p1e_lead lead_low_second p1e_lead_ns]
} -result {{} 0.49}

test clock-lead-inside "a lead of 0.51 ns meets the row" -body {
    list [clock_test::misread lead_inside p1e_lead_ns 0.51] [clock_test::outside clock_p1e_lead lead_inside p1e_lead_ns]
} -result {{} {}}

# COMPLEMENTS
test clock-complement-lag "P1B lagging P1 by 0.3 ns overlaps it for 0.3 ns" -body {
    list [clock_test::misread complement_lag {complement_overlap_ns nonoverlap_ns} {0.3 1.8}] \
        [clock_test::outside clock_complement_overlap complement_lag complement_overlap_ns]
} -result {{} 0.3}

test clock-overlap-first "0.21 ns on P1E in the first period beats 0.1 ns on P2 in the second" -body {
    list [clock_test::misread overlap_first complement_overlap_ns 0.21] \
        [clock_test::outside clock_complement_overlap overlap_first complement_overlap_ns]
} -result {{} 0.21}

test clock-overlap-second "0.21 ns on P2 in the second period beats 0.1 ns on P1E in the first" -body {
    list [clock_test::misread overlap_second complement_overlap_ns 0.21] \
        [clock_test::outside clock_complement_overlap overlap_second complement_overlap_ns]
} -result {{} 0.21}

test clock-overlap-inside "0.19 ns on P2 meets the row" -body {
    list [clock_test::misread overlap_inside complement_overlap_ns 0.19] \
        [clock_test::outside clock_complement_overlap overlap_inside complement_overlap_ns]
} -result {{} {}}

test clock-overlap-p1-fall "P1B rising 0.26 ns before P1 falls" -body {
    clock_test::misread overlap_p1_fall complement_overlap_ns 0.26
} -result {}

test clock-overlap-p1e-fall "P1EB rising 0.27 ns before P1E falls" -body {
    clock_test::misread overlap_p1e_fall complement_overlap_ns 0.27
} -result {}

test clock-overlap-p2-rise "P2 rising 0.28 ns before P2B falls" -body {
    clock_test::misread overlap_p2_rise {complement_overlap_ns gap_p1_p2_ns} {0.28 1.72}
} -result {}

# LATCH ORDER
test clock-latch-early "LATCH starting 0.5 ns before the P1 pair is off is one violation" -body {
    clock_test::misread latch_early {latch_violations latch_after_p1_ns latch_before_p1_ns} {1 -0.5 2.1}
} -result {}

test clock-latch-late "LATCH off 0.4 ns after P1B starts on is one violation" -body {
    clock_test::misread latch_late {latch_violations latch_after_p1_ns latch_before_p1_ns} {1 0.5 -0.4}
} -result {}

# DELAY TO P2
test clock-p2-late-first "P2 at 5.25 ns in the first period beats 4.75 ns in the second" -body {
    clock_test::misread clk_late_first clk_to_p2_ns 5.25
} -result {}

test clock-p2-late-second "P2 at 5.25 ns in the second period beats 4.75 ns in the first" -body {
    clock_test::misread clk_late_second clk_to_p2_ns 5.25
} -result {}

# BROKEN CASES
test clock-stuck "a P2 that never rises voids the run" -body {
    clock_test::output stuck
} -returnCodes error -match glob -result {clock_phases: ngspice error on stuck: *p2_start_1*out of interval*}

test clock-glitch "a P2 pulse in the middle of P1 voids the run" -body {
    clock_test::output glitch
} -returnCodes error -match glob -result {clock_phases: ngspice error on glitch: *output_left_its_level*}

test clock-garbled "a source line without a value fails the run" -body {
    clock_test::output garbled
} -returnCodes error -match glob -result {clock_phases: dropped: *vp1eb*}

test clock-garbled-unchecked "without the dropped-line check the same case still voids the run" -body {
    clock_test::output garbled -post 0
} -returnCodes error -match glob -result {clock_phases: ngspice error on garbled: *p1eb*}

test clock-load-dropped "a load that ngspice never sees voids the run" -body {
    clock_test::output exact -post 0 -substitute {{{vdd}} 3.3 {CP1 loadp1 0 {load_phase}} {* CP1 loadp1 0 {load_phase}}}
} -returnCodes error -match glob -result {clock_phases: ngspice error on exact: *cp1*}

test clock-load-garbled "a load without its value fails the run" -body {
    clock_test::output exact -substitute {{{vdd}} 3.3 {CP1B loadp1b 0 {load_phase}} {CP1B loadp1b 0}}
} -returnCodes error -match glob -result {clock_phases: dropped: *cp1b*}

test clock-load-garbled-unchecked "without the dropped-line check the same load still voids the run" -body {
    clock_test::output exact -post 0 -substitute {{{vdd}} 3.3 {CP1B loadp1b 0 {load_phase}} {CP1B loadp1b 0}}
} -returnCodes error -match glob -result {clock_phases: ngspice error on exact: *cp1b*}

test clock-no-case "a missing case netlist is an error" -body {
    clock_test::output absent
} -returnCodes error -match glob -result {clock_phases: no case netlist *}

cleanupTests
