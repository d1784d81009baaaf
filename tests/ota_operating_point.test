package require tcltest
namespace import -force ::tcltest::*

source [file join $::env(KIESEL_ROOT) tests deck_cases.tcl]

namespace eval ota_operating_point_test {
    variable root $::env(KIESEL_ROOT)
    variable assembled [file join $root build stage ota.spice]
}

# DECK RUN
# The assembled OTA from build/stage with the kit's tt models. Every case
# holds the quiescent point only, where the node currents below are added,
# so a run takes seconds. Returns the printed figures as a dict.
proc ota_operating_point_test::run {case {substitutions {}} {netlist ""}} {
    variable assembled
    if {$netlist eq ""} {
        set netlist $assembled
    }
    set fixed {{{vdd}} 3.3 {foreach output 1.65 2.2 1.1} {foreach output 1.65}}
    lassign [deck_cases::run ota_operating_point $case balance_quiescent_pct 1 -netlist $netlist \
        -include ota_kit_tt.spice -substitute [concat $fixed $substitutions]] values output
    set figures {}
    foreach name {balance_quiescent_pct quiescent_gain_db quiescent_gain_hand_db quiescent_gain_excess_db fold_loss_db} {
        set printed [deck_cases::figure $output $name]
        if {[llength $printed] != 1} {
            error "ota_operating_point: $case printed [llength $printed] $name values"
        }
        dict set figures $name [lindex $printed 0]
    }
    return $figures
}

# A run that the bench voids, with the ngspice error that voided it
proc ota_operating_point_test::voided {case substitutions {netlist ""}} {
    if {![catch {run $case $substitutions $netlist} message]} {
        return "not voided"
    }
    return $message
}

# Current drawn out of a node to ground, as a share of the node's current
proc ota_operating_point_test::leak {net share} {
    set currents {x1.foldp 427.79e-6 outn 233.85e-6}
    return "ILEAK$net $net 0 [format %.6g [expr {$share / 100.0 * [dict get $currents $net]}]]"
}

# The assembled OTA with the lines given left out, in the test's own folder
proc ota_operating_point_test::without {name lines} {
    variable assembled
    set channel [open $assembled]
    set text [read $channel]
    close $channel
    set kept {}
    foreach line [split $text \n] {
        regexp {^\S*} $line first
        if {$first ni $lines} {
            lappend kept $line
        }
    }
    if {[llength $kept] != [llength [split $text \n]] - [llength $lines]} {
        error "ota_operating_point: $assembled does not hold each of $lines once"
    }
    set file [file join [tcltest::temporaryDirectory] ota_operating_point_$name.spice]
    set channel [open $file w]
    puts -nonewline $channel [join $kept \n]
    close $channel
    return $file
}

# QUIESCENT POINT
# The hand figure leaves out the share of the signal current that the
# folding node keeps, and that share alone accounts for its excess.
test ota-op-assembled "the assembled OTA balances and its hand gain exceeds the AC gain by the folding node's share" -body {
    set figures [ota_operating_point_test::run assembled]
    list [expr {[dict get $figures balance_quiescent_pct] < 0.001}] \
        [expr {abs([dict get $figures quiescent_gain_excess_db] - [dict get $figures fold_loss_db]) < 0.02}] \
        [expr {[dict get $figures quiescent_gain_hand_db] > [dict get $figures quiescent_gain_db]}]
} -result {1 1 1}

# BALANCE LIMIT
# Current drawn from FOLDP to ground passes by none of the devices, so the
# folding node reads it as its imbalance.
test ota-op-balance-inside "0.099 % drawn from FOLDP reads 0.099 % and keeps the run" -body {
    set figures [ota_operating_point_test::run fold_inside \
        [list {CWELLP x1.foldp 0 214.6f} "CWELLP x1.foldp 0 214.6f\n[ota_operating_point_test::leak x1.foldp 0.099]"]]
    deck_cases::misread [list [dict get $figures balance_quiescent_pct]] {0.099} {balance} 0.001
} -result {}

test ota-op-balance-past "0.101 % drawn from FOLDP voids the run" -body {
    ota_operating_point_test::voided fold_past \
        [list {CWELLP x1.foldp 0 214.6f} "CWELLP x1.foldp 0 214.6f\n[ota_operating_point_test::leak x1.foldp 0.101]"]
} -match glob -result {*currents_do_not_balance*}

# WORST NODE
test ota-op-worst-fold "the larger imbalance is read when it sits on FOLDP" -body {
    set figures [ota_operating_point_test::run worst_fold \
        [list {CWELLP x1.foldp 0 214.6f} "CWELLP x1.foldp 0 214.6f\n[ota_operating_point_test::leak x1.foldp 0.08]\n[ota_operating_point_test::leak outn 0.05]"]]
    deck_cases::misread [list [dict get $figures balance_quiescent_pct]] {0.08} {balance} 0.001
} -result {}

test ota-op-worst-output "the larger imbalance is read when it sits on OUTN" -body {
    set figures [ota_operating_point_test::run worst_output \
        [list {CWELLP x1.foldp 0 214.6f} "CWELLP x1.foldp 0 214.6f\n[ota_operating_point_test::leak x1.foldp 0.05]\n[ota_operating_point_test::leak outn 0.08]"]]
    deck_cases::misread [list [dict get $figures balance_quiescent_pct]] {0.08} {balance} 0.001
} -result {}

# FINGER COUNTS AND NAMES
test ota-op-count "a tail counted with 25 fingers voids the run" -body {
    ota_operating_point_test::voided count {{set fingers = ( 16 16 2 26 } {set fingers = ( 16 16 2 25 }}
} -match glob -result {*currents_do_not_balance*}

test ota-op-finger-missing "a netlist whose device A lost one finger voids the run" -body {
    ota_operating_point_test::voided finger_missing {} [ota_operating_point_test::without finger_missing {XMA2}]
} -match glob -result {*currents_do_not_balance*}

test ota-op-name "a device name that the netlist lacks voids the run" -body {
    ota_operating_point_test::voided name {xpair.xma1 xpair.xma99}
} -match glob -result {*xma99*}

test ota-op-no-ota "a netlist without the ota subcircuit fails" -body {
    ota_operating_point_test::voided no_ota {} [file join $ota_operating_point_test::root tests cases ota_operating_point_no_ota.spice]
} -match glob -result {*ota_operating_point: ngspice *}

# HELD POINT
test ota-op-search "a search cut to one step voids the run" -body {
    ota_operating_point_test::voided search {{repeat 30} {repeat 1}}
} -match glob -result {*held_point_not_found*}

test ota-op-held-inside "OUTN held 0.9 uV off its request keeps the run" -body {
    dict size [ota_operating_point_test::run held_inside {{alter vholdn dc = $low} {alter vholdn dc = 1.6500009}}]
} -result 5

test ota-op-held-past "OUTN held 1.1 uV off its request voids the run" -body {
    ota_operating_point_test::voided held_past {{alter vholdn dc = $low} {alter vholdn dc = 1.6500011}}
} -match glob -result {*outputs_not_at_the_held_point*}

test ota-op-holding "a holding current above the bound voids the run" -body {
    ota_operating_point_test::voided holding {{if residual_na gt 0.1} {if residual_na gt 1e-6}}
} -match glob -result {*holding_current_left*}

cleanupTests
