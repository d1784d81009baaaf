package require tcltest
namespace import -force ::tcltest::*

source [file join $::env(KIESEL_ROOT) tests deck_cases.tcl]

namespace eval conversion_test {
    variable runs [dict create]
}

# DECK RUN
# The supply is set to 3.3 V. The deck writes its samples into a scratch
# folder of the case, the post script reads them there with the deck's log
# as run.log, and both outputs are kept for the tests that read them.
# Options: -substitute adds bench changes, -form long runs 128 samples.
# The stand-in's switches open 3.5 ps ahead of the middle of a 0.2 ns CLK
# edge, which moves one code of the 128 samples, so the cases run with
# 1 ps edges. Its 10 fs holds ring under the trapezoidal rule, by up to
# 1 mV, so the cases integrate by Gear. The stand-in holds its own next
# stage in place of the stage's.
proc conversion_test::run {case args} {
    variable runs
    set options [dict merge {-substitute {} -form short} $args]
    set key [list $case $options]
    if {[dict exists $runs $key]} {
        return [dict get $runs $key]
    }
    set folder [file join [tcltest::temporaryDirectory] mdac_conversion $case-[dict get $options -form]]
    file delete -force $folder
    file mkdir $folder
    set samples [file join $folder stage_samples.txt]
    set substitutions [list {{vdd}} 3.3 stage_samples.txt $samples {.param edge = 0.2n} {.param edge = 1p} {.options klu} {.options klu method=gear} {.include build/stage/stage_load.spice} {}]
    lappend substitutions {*}[dict get $options -substitute]
    if {[dict get $options -form] eq "long"} {
        lappend substitutions {.param long_form = 0} {.param long_form = 1}
    }
    lassign [deck_cases::run mdac_conversion $case supply_ma 1 -substitute $substitutions] values output
    set channel [open [file join $folder run.log] w]
    puts -nonewline $channel $output
    close $channel

    # post script
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set script [file join $::env(KIESEL_ROOT) benches conversion_figures.py]
    if {[catch {exec $python $script $folder 2>@1} posted]} {
        regsub {\nchild process exited abnormally$} $posted {} posted
        error "mdac_conversion: $posted"
    }
    append output \n $posted
    dict set runs $key $output
    return $output
}

# Each figure of a case, in the order given, one value each
proc conversion_test::figures {case names args} {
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

proc conversion_test::outside {row value} {
    deck_cases::outside $row [list $value] mdac
}

# ROWS
test conversion-rows "the SNDR and supply rows read the conversion bench" -body {
    set rows {}
    foreach name {sndr supply_current} {
        set row [deck_cases::row $name mdac]
        lappend rows [dict get $row figure] [dict get $row cell]
    }
    list $rows [dict get [deck_cases::row sndr mdac] min] [dict get [deck_cases::row supply_current mdac] max]
} -result {{conversion.sndr_db mdac_stage conversion.supply_ma mdac_stage} 58 1.5}

# IDEAL STAND-IN
# The model's own figures for the record at 0.3 rad come from
# analysis/pipeline.py sine --samples 17 --cycles 8 (62.870, -64.928,
# 68.341) and --samples 128 --cycles 61 (61.180, -75.372, 70.283).
test conversion-ideal "an ideal stage gives the model's figures for the 17 samples" -body {
    set names {sndr_db thd_db sfdr_db ideal_sndr_db}
    deck_cases::misread [conversion_test::figures ideal $names] {62.870 -64.928 68.341 62.870} $names 0.1
} -result {}

test conversion-ideal-long "an ideal stage gives the model's figures for the 128 samples" -body {
    set names {sndr_db thd_db sfdr_db record_samples record_cycles}
    deck_cases::misread [conversion_test::figures ideal $names -form long] {61.180 -75.372 70.283 128 61} $names 0.1
} -result {}

test conversion-ideal-phase "the samples are taken at the phase of the model's sine" -body {
    set names {sampled_phase_rad sampled_amplitude_v}
    deck_cases::misread [conversion_test::figures ideal $names] {0.3 1.0} $names 0.001
} -result {}

test conversion-ideal-rows "the ideal stand-in meets both rows" -body {
    lassign [conversion_test::figures ideal {sndr_db supply_ma}] sndr supply
    list [conversion_test::outside sndr $sndr] [conversion_test::outside supply_current $supply]
} -result {{} {}}

# WHAT THE BENCH FINDS
test conversion-found "input and reference levels as applied" -body {
    set names {input_amplitude_v input_frequency_mhz reference_p_v reference_n_v vcm_v}
    set expected [list 1.0 [expr {8 / 1.7}] 2.15 1.15 1.65]
    deck_cases::misread [conversion_test::figures ideal $names] $expected $names 0.001
} -result {}

test conversion-found-load "the next stage holds the sizing's load, Cs + Cf of it on plates that keep the residue" -body {
    set names {load_memory_pf load_direct_pf}
    deck_cases::misread [conversion_test::figures ideal $names] {2.54192 0} $names 1e-4
} -result {}

test conversion-amplitude "a sine 2 mV larger than full scale voids the run" -body {
    conversion_test::run ideal -substitute {{{amplitude / 2}} {{amplitude / 2 + 2m}}}
} -returnCodes error -match glob -result {*input_not_as_applied*}

test conversion-frequency "a sine 0.1 % off the coherent frequency voids the run" -body {
    conversion_test::run ideal -substitute {{{frequency} 0 0} {{frequency * 1.001} 0 0}}
} -returnCodes error -match glob -result {*input_not_as_applied*}

test conversion-reference "VREFP 3 mV high voids the run" -body {
    conversion_test::run ideal -substitute {{{common + vref / 2}} {{common + vref / 2 + 3m}}}
} -returnCodes error -match glob -result {*reference_level_off*}

test conversion-load "a next stage 16 % short of the sizing's load voids the run" -body {
    conversion_test::run load_small
} -returnCodes error -match glob -result {*load_capacitance_off*}

test conversion-load-inside "a next stage 14 % short of the sizing's load passes" -body {
    deck_cases::misread [conversion_test::figures load_inside load_memory_pf] [expr {0.86 * 2.54192}] load_memory_pf 1e-4
} -result {}

test conversion-load-cleared "a next stage that forgets the previous residue voids the run" -body {
    conversion_test::run load_cleared
} -returnCodes error -match glob -result {*load_capacitance_off*}

test conversion-bias "a stage that does not sink IBIAS voids the run" -body {
    conversion_test::run bias_open
} -returnCodes error -match glob -result {*bias_not_sunk*}

test conversion-code "a code at half VDD voids the run" -body {
    conversion_test::run code_half
} -returnCodes error -match glob -result {*code_not_valid*}

test conversion-garbled "a stand-in with a broken line fails" -body {
    conversion_test::run garbled
} -returnCodes error -match glob -result {mdac_conversion: *}

# HARMONIC BY HAND
# The third harmonic 30 dB below the fundamental leaves the quantisation
# noise (about -62 dB) 32 dB under it: SNDR 30.00 dB, THD -30.00 dB and
# SFDR 30.00 dB.
test conversion-harmonic "one harmonic gives its hand figures" -body {
    set names {sndr_db thd_db sfdr_db hd3_dbc}
    deck_cases::misread [conversion_test::figures harmonic $names] {30.0 -30.0 30.0 -30.0} $names 0.1
} -result {}

# SNDR ROW
# A record of 17 samples takes few SNDR values. One cubic term moves it
# from 58.786 dB straight to 57.614 dB, the nearest values on either side
# of the row (analysis/pipeline.py on the same distorted sine).
test conversion-sndr-past "57.614 dB lies outside the SNDR row" -body {
    set sndr [conversion_test::figures sndr_past sndr_db]
    list [deck_cases::misread [list $sndr] 57.614 sndr_db 0.01] [llength [conversion_test::outside sndr $sndr]]
} -result {{} 1}

test conversion-sndr-inside "58.786 dB lies inside the SNDR row" -body {
    set sndr [conversion_test::figures sndr_inside sndr_db]
    list [deck_cases::misread [list $sndr] 58.786 sndr_db 0.01] [conversion_test::outside sndr $sndr]
} -result {{} {}}

# SUPPLY ROW
test conversion-supply "1.2 mA and IBIAS read 1.21 mA to 1 %" -body {
    deck_cases::misread [conversion_test::figures ideal supply_ma] 1.21 supply_ma 0.0121
} -result {}

test conversion-supply-past "1.5005 mA lies outside the supply row" -body {
    set supply [conversion_test::figures supply_past supply_ma]
    list [deck_cases::misread [list $supply] 1.5005 supply_ma 1e-5] [llength [conversion_test::outside supply_current $supply]]
} -result {{} 1}

test conversion-supply-inside "1.4995 mA lies inside the supply row" -body {
    set supply [conversion_test::figures supply_inside supply_ma]
    list [deck_cases::misread [list $supply] 1.4995 supply_ma 1e-5] [conversion_test::outside supply_current $supply]
} -result {{} {}}

# SAMPLE FILE
test conversion-samples-short "a sample file one line short fails the post script" -body {
    conversion_test::run ideal -substitute {.decisions .decisions[0,15] .residues .residues[0,15]}
} -returnCodes error -match glob -result {*holds 16 samples, the record has 17*}

cleanupTests
