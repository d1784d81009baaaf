package require tcltest
namespace import -force ::tcltest::*

source [file join $::env(KIESEL_ROOT) tests deck_cases.tcl]

namespace eval logic_test {
    variable root $::env(KIESEL_ROOT)
    variable folder [file join [temporaryDirectory] logic_function]
    variable cells {
        inverter_x1 inverter_x2 inverter_x4 nand2_x1 nand2_x2 nand2_x4
        nor2_x1 nor2_x2 nor2_x4 sr_latch_x1 sr_latch_x2 sr_latch_x4
    }
    variable outputs {
        inverter_x1:Y inverter_x2:Y inverter_x4:Y nand2_x1:Y nand2_x2:Y nand2_x4:Y
        nor2_x1:Y nor2_x2:Y nor2_x4:Y sr_latch_x1:Q sr_latch_x2:Q sr_latch_x4:Q
        sr_latch_x1:QB sr_latch_x2:QB sr_latch_x4:QB
    }
    variable loads {}
    variable output ""
    variable runs {}
}

# DECK RUN
# The deck writes its waveforms into the folder that ngspice runs in, so
# the run is made in deck_cases' scratch folder for the bench, cleared of
# the last case's file, and the post script reads them there. Runs are
# kept by case and substitutions, because the schematic run takes seconds
# and two tests read it.
proc logic_test::run {case netlist {substitutions {}} args} {
    variable root
    variable folder
    variable loads
    variable output
    variable runs
    set key [list $case $netlist $substitutions $args]
    if {[dict exists $runs $key]} {
        lassign [dict get $runs $key] loads output
        return $output
    }
    file mkdir $folder
    set waveforms [file join $folder logic_function.txt]
    file delete -force $waveforms
    set here [pwd]
    cd $folder
    try {
        lassign [deck_cases::run logic_function $case load_ff 15 -netlist $netlist \
            -substitute [concat {{{vdd}} 3.3} $substitutions] {*}$args] loads output
    } finally {
        cd $here
    }
    if {[catch {exec python3 [file join $root benches logic_function.py] $waveforms} post]} {
        error "logic_function: $post"
    }
    append output \n $post
    dict set runs $key [list $loads $output]
    return $output
}

proc logic_test::stand_in {{substitutions {}} args} {
    variable root
    run stand_in_and [file join $root tests cases logic_stand_in_and.spice] $substitutions {*}$args
}

# The twelve cells as the library writes them, in one file
proc logic_test::schematic_netlist {} {
    variable root
    variable folder
    variable cells
    file mkdir $folder
    set netlist [file join $folder schematic_cells.spice]
    set channel [open $netlist w]
    foreach cell $cells {
        set file [file join $root build schematic $cell.spice]
        if {![file isfile $file]} {
            close $channel
            error "logic_function: no schematic $file, run make layouts"
        }
        set source [open $file]
        puts $channel [read $source]
        close $source
    }
    close $channel
    return $netlist
}

# The bench on the schematic cells with the kit at tt
proc logic_test::schematic {} {
    run schematic [schematic_netlist] {} -include ota_kit_tt.spice
}

proc logic_test::figure {name} {
    variable output
    set values [deck_cases::figure $output $name]
    if {[llength $values] != 1} {
        error "[llength $values] values of $name"
    }
    return [lindex $values 0]
}

# Worst delay of each cell from the post script's cell lines, in ns
proc logic_test::cell_delays {} {
    variable output
    set delays {}
    foreach line [split $output \n] {
        if {[regexp {^cell (\S+): \d+ wrong outputs, worst delay (\S+) ns} $line -> cell delay]} {
            dict set delays $cell $delay
        }
    }
    return $delays
}

# STAND-IN WITH A WRONG CELL
# nand2_x1 is an AND, so every one of its seven samples is wrong.
test logic-stand-in-wrong "a NAND2 drawn as an AND gives wrong outputs" -body {
    logic_test::stand_in
    set wrong [logic_test::figure wrong_outputs]
    list $wrong [llength [deck_cases::outside logic_function [list $wrong]]]
} -result {7 1}

test logic-stand-in-wrong-cell "only the AND's samples are wrong" -body {
    logic_test::stand_in
    set cells {}
    foreach line [split $logic_test::output \n] {
        if {[regexp {^wrong: (\S+) at} $line -> cell]} {
            lappend cells $cell
        }
    }
    lsort -unique $cells
} -result nand2_x1

# Each stand-in output reaches VDD/2 R C ln 2 after its input, 277.259 ps,
# 138.629 ps and 69.315 ps for the three drives, and the latch output that
# follows the other one twice that. The ideal sources switch at a time point
# of the transient, and the readings lie within 15 ps.
test logic-stand-in-delays "each cell's worst delay and the worst of all against the hand values" -body {
    logic_test::stand_in
    set delays [logic_test::cell_delays]
    concat [deck_cases::misread [dict values $delays] {
        0.277259 0.138629 0.069315 0.277259 0.138629 0.069315
        0.277259 0.138629 0.069315 0.554518 0.277259 0.138629
    } [dict keys $delays] 0.015] [deck_cases::misread [list [logic_test::figure delay_ns]] 0.554518 delay_ns 0.015]
} -result {}

# LOADS
test logic-stand-in-loads "every output reads its 100 fF" -body {
    logic_test::stand_in
    deck_cases::misread $logic_test::loads [lrepeat 15 100] $logic_test::outputs 0.001
} -result {}

test logic-load-limits "a load 1.1 fF high or low lies outside the row" -body {
    logic_test::stand_in {{CY_NAND2_X2 load_nand2_x2_y 0 {load}} {CY_NAND2_X2 load_nand2_x2_y 0 101.1f}
        {CQB_SR_LATCH_X4 load_sr_latch_x4_qb 0 {load}} {CQB_SR_LATCH_X4 load_sr_latch_x4_qb 0 98.9f}}
    list [deck_cases::misread $logic_test::loads {100 100 100 100 101.1 100 100 100 100 100 100 100 100 100 98.9} \
        $logic_test::outputs 0.001] [deck_cases::outside logic_load $logic_test::loads]
} -result {{} {101.1 98.9}}

test logic-load-garbled "a load line without a value fails the deck" -body {
    logic_test::stand_in {{CY_NOR2_X1 load_nor2_x1_y 0 {load}} {CY_NOR2_X1 load_nor2_x1_y 0}}
} -returnCodes error -match glob -result {logic_function: dropped: *}

test logic-load-garbled-unchecked "without the dropped-line check the same case fails the load row" -body {
    logic_test::stand_in {{CY_NOR2_X1 load_nor2_x1_y 0 {load}} {CY_NOR2_X1 load_nor2_x1_y 0}} -post 0
    deck_cases::outside logic_load $logic_test::loads
} -result 0

test logic-no-case "a missing case netlist is an error" -body {
    logic_test::run absent [file join $logic_test::root tests cases logic_stand_in_absent.spice]
} -returnCodes error -match glob -result {logic_function: no case netlist *}

# SCHEMATIC
test logic-schematic "the library's cells give no wrong output" -body {
    logic_test::schematic
    list [logic_test::figure wrong_outputs] [deck_cases::outside logic_function [list [logic_test::figure wrong_outputs]]] \
        [deck_cases::outside logic_load $logic_test::loads]
} -result {0 {} {}}

# HAND COMPARISON
# inverter_x1's falling output at tt against C VDD / (2 I), with I the kit
# NMOS's on-current and C the load plus the cell's own capacitance, read
# on the same schematic. It must agree within 35 %, so that a factor of 2
# either way is caught.
test logic-hand-delay "inverter_x1 falling delay within 35 % of the hand value" -body {
    lassign [deck_cases::run logic_on_current tt on_current_ua 1 -netlist [logic_test::schematic_netlist] \
        -include ota_kit_tt.spice -substitute {{{vdd}} 3.3}] values output
    set current [expr {[lindex $values 0] * 1e-6}]
    set own [expr {[deck_cases::figure $output own_ff] * 1e-15}]
    set hand [expr {(100e-15 + $own) * 3.3 / (2 * $current) * 1e9}]

    logic_test::schematic
    if {![regexp {transition inverter_x1 Y falls (\S+) ns} $logic_test::output -> bench]} {
        error "no falling transition of inverter_x1"
    }
    set ratio [expr {$bench / $hand}]
    puts "hand comparison: I [lindex $values 0] uA, own [expr {$own * 1e15}] fF, hand $hand ns, bench $bench ns, ratio $ratio"
    list [expr {abs([deck_cases::figure $output cell_current_error_pct]) < 0.1}] [expr {abs($ratio - 1) < 0.35}]
} -result {1 1}

namespace delete logic_test
cleanupTests
