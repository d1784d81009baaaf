package require tcltest
namespace import -force ::tcltest::*

source [file join $::env(KIESEL_ROOT) tests deck_cases.tcl]

namespace eval mirror_ratio_test {
    variable printed {}
    variable references {}
    variable outputs {
        mirror_n_fold:OUT1 mirror_n_fold:OUT2
        mirror_n_small:OUT1 mirror_n_small:OUT2
        mirror_n_three:OUT1 mirror_n_three:OUT2 mirror_n_three:OUT3
        mirror_p_fold:OUT1 mirror_p_fold:OUT2
        mirror_p_small:OUT1 mirror_p_small:OUT2
        mirror_p_three:OUT1 mirror_p_three:OUT2 mirror_p_three:OUT3
        mirror_p_taps:OUT1 mirror_p_taps:OUT2
        mirror_n_sink:OUT1 mirror_n_sink:OUT2
        mirror_n_long:OUT1 mirror_n_long:OUT2
    }
    variable cells {n_fold n_small n_three p_fold p_small p_three p_taps n_sink n_long}
}

# DECK RUN
# The supply that the sign-off tool fills in is set to 3.3 V here. Further
# substitutions change the bench's reference sources. The kit device of the
# reference-less cell is a stand-in from tests/cases unless -include says
# otherwise.
proc mirror_ratio_test::run {case {substitutions {}} args} {
    variable outputs
    variable printed
    variable references
    variable cells
    set printed {}
    set options [dict merge {-include mirror_ratio_kit_device.spice} $args]
    lassign [deck_cases::run mirror_ratio $case ratio_error_pct [llength $outputs] \
        -substitute [concat {{{vdd}} 3.3} $substitutions] {*}$options] values output
    set references [deck_cases::figure $output reference_error_pct]
    if {[llength $references] != [llength $cells]} {
        error "mirror_ratio: $case printed [llength $references] reference_error_pct values, expected [llength $cells]"
    }
    foreach line [split $output \n] {
        if {[regexp {^cell (\S+) output (\S+) ratio (\S+) worst } $line -> cell output ratio]} {
            lappend printed "$cell:$output $ratio"
        }
    }
    return $values
}

proc mirror_ratio_test::misread {values expected} {
    variable outputs
    deck_cases::misread $values $expected $outputs
}

# Outputs whose reading lies outside the ratio row
proc mirror_ratio_test::reported {values} {
    variable outputs
    set reported {}
    foreach value $values output $outputs {
        if {[llength [deck_cases::outside mirror_ratio [list $value]]]} {
            lappend reported $output
        }
    }
    return $reported
}

# EXACT RATIOS
test mirror-ratio-exact "every output holds its ratio exactly" -body {
    mirror_ratio_test::misread [mirror_ratio_test::run exact] {0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0}
} -result {}

test mirror-ratio-labels "each reading names its cell, output and drawn ratio" -body {
    mirror_ratio_test::run exact
    set mirror_ratio_test::printed
} -result [list {mirror_n_fold:OUT1 1} {mirror_n_fold:OUT2 1} {mirror_n_small:OUT1 1} {mirror_n_small:OUT2 2} \
    {mirror_n_three:OUT1 1} {mirror_n_three:OUT2 1} {mirror_n_three:OUT3 1} \
    {mirror_p_fold:OUT1 1} {mirror_p_fold:OUT2 1} {mirror_p_small:OUT1 1} {mirror_p_small:OUT2 2} \
    {mirror_p_three:OUT1 1} {mirror_p_three:OUT2 1} {mirror_p_three:OUT3 1} \
    {mirror_p_taps:OUT1 1} {mirror_p_taps:OUT2 1} {mirror_n_sink:OUT1 1} {mirror_n_sink:OUT2 1} \
    {mirror_n_long:OUT1 1} {mirror_n_long:OUT2 1}]

# LIMIT, SIGN AND WORST
# Each output runs linearly between its two ends. The worst reading must
# keep its sign and come from the end with the larger error, whichever end
# of the walk that is.
test mirror-ratio-high "1.01 % high at one end, 0.2 % low at the other" -body {
    mirror_ratio_test::misread [mirror_ratio_test::run high] {0 0 1.01 0 0 0 0 1.01 0 0 0 0 0 0 0 1.01 1.01 0 0 0}
} -result {}

test mirror-ratio-low "1.01 % low at one end, 0.2 % high at the other" -body {
    mirror_ratio_test::misread [mirror_ratio_test::run low] {0 -1.01 0 0 0 0 0 0 0 0 0 0 -1.01 0 -1.01 0 0 -1.01 0 0}
} -result {}

test mirror-ratio-high-fails-limit "a 1.01 % reading lies outside the 1 % limit" -body {
    lmap value [mirror_ratio_test::run high] {llength [deck_cases::outside mirror_ratio [list $value]]}
} -result {0 0 1 0 0 0 0 1 0 0 0 0 0 0 0 1 1 0 0 0}

test mirror-ratio-low-fails-limit "a -1.01 % reading lies outside the 1 % limit" -body {
    lmap value [mirror_ratio_test::run low] {llength [deck_cases::outside mirror_ratio [list $value]]}
} -result {0 1 0 0 0 0 0 0 0 0 0 0 1 0 1 0 0 1 0 0}

test mirror-ratio-long-high "mirror_n_long OUT1 alone 1.01 % high at 0.8 V, 0.2 % low at 2.5 V" -body {
    set values [mirror_ratio_test::run long_high]
    list [mirror_ratio_test::misread $values {0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1.01 0}] \
        [deck_cases::misread $mirror_ratio_test::references {0 0 0 0 0 0 0 0 0} $mirror_ratio_test::cells] \
        [mirror_ratio_test::reported $values]
} -result {{} {} mirror_n_long:OUT1}

test mirror-ratio-long-low "mirror_n_long OUT2 alone 0.2 % high at 0.8 V, 1.01 % low at 2.5 V" -body {
    set values [mirror_ratio_test::run long_low]
    list [mirror_ratio_test::misread $values {0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 -1.01}] \
        [deck_cases::misread $mirror_ratio_test::references {0 0 0 0 0 0 0 0 0} $mirror_ratio_test::cells] \
        [mirror_ratio_test::reported $values]
} -result {{} {} mirror_n_long:OUT2}

# RATIO
# Read against I_ref alone, these outputs would be 99.4 % and 101 % high.
test mirror-ratio-ratio-two "ratio 2 outputs are read against twice the reference" -body {
    mirror_ratio_test::misread [mirror_ratio_test::run ratio_two] {0 0 0 -0.3 0 0 0 0 0 0 0.5 0 0 0 0 0 0 0 0 0}
} -result {}

# REFERENCE CURRENT
test mirror-reference-exact "every reference reads its rated current" -body {
    mirror_ratio_test::run exact
    deck_cases::misread $mirror_ratio_test::references {0 0 0 0 0 0 0 0 0} $mirror_ratio_test::cells
} -result {}

# The stand-in outputs stay at 10 uA, so against the measured reference
# they read 100 (1 / 1.00101 - 1) = -0.100898 %.
test mirror-reference-high "a reference 0.101 % high lies outside the row" -body {
    set values [mirror_ratio_test::run exact {{I3 vdd sense3 1e-05} {I3 vdd sense3 1.00101e-05}}]
    list [deck_cases::misread $mirror_ratio_test::references {0 0 0.101 0 0 0 0 0 0} $mirror_ratio_test::cells] \
        [mirror_ratio_test::misread $values {0 0 0 0 -0.100898 -0.100898 -0.100898 0 0 0 0 0 0 0 0 0 0 0 0 0}] \
        [llength [deck_cases::outside mirror_reference $mirror_ratio_test::references]]
} -result {{} {} 1}

test mirror-reference-low "a reference 0.101 % low lies outside the row" -body {
    mirror_ratio_test::run exact {{I5 sense5 0 2e-05} {I5 sense5 0 1.99798e-05}}
    list [deck_cases::misread $mirror_ratio_test::references {0 0 0 0 -0.101 0 0 0 0} $mirror_ratio_test::cells] \
        [llength [deck_cases::outside mirror_reference $mirror_ratio_test::references]]
} -result {{} 1}

# The reference-less cell's outputs are read against the current through
# its kit reference, 100 (1 / 1.00101 - 1) = -0.100898 % here.
test mirror-reference-sink-high "a sink reference 0.101 % high lies outside the row" -body {
    set values [mirror_ratio_test::run exact {{I8 vdd sense8 0.0001} {I8 vdd sense8 0.000100101}}]
    list [deck_cases::misread $mirror_ratio_test::references {0 0 0 0 0 0 0 0.101 0} $mirror_ratio_test::cells] \
        [mirror_ratio_test::misread $values {0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 -0.100898 -0.100898 0 0}] \
        [llength [deck_cases::outside mirror_reference $mirror_ratio_test::references]]
} -result {{} {} 1}

test mirror-reference-taps-low "a tapped mirror's reference 0.101 % low lies outside the row" -body {
    mirror_ratio_test::run exact {{I7 sense7 0 0.0001} {I7 sense7 0 9.9899e-05}}
    list [deck_cases::misread $mirror_ratio_test::references {0 0 0 0 0 0 -0.101 0 0} $mirror_ratio_test::cells] \
        [llength [deck_cases::outside mirror_reference $mirror_ratio_test::references]]
} -result {{} 1}

test mirror-reference-sink-lost "a sink reference source without a value fails the deck" -body {
    mirror_ratio_test::run exact {{I8 vdd sense8 0.0001} {I8 vdd sense8}}
} -returnCodes error -match glob -result {mirror_ratio: dropped: *}

# Without its kit devices the sink's REF has no path but the current
# source, and the operating point can't be found.
test mirror-reference-sink-no-kit "a sink deck without its kit reference gives no readings" -body {
    mirror_ratio_test::run exact {{XK8 kit8 ref8 0 0} {* XK8 kit8 ref8 0 0} {XKC8 ref8 bias8 kit8 0} {* XKC8 ref8 bias8 kit8 0}}
} -returnCodes error -match glob -result {mirror_ratio: ngspice failed on exact: *operating point*}

test mirror-reference-long-high "a long mirror's reference 0.101 % high lies outside the row" -body {
    set values [mirror_ratio_test::run exact {{I9 vdd sense9 1e-05} {I9 vdd sense9 1.00101e-05}}]
    list [deck_cases::misread $mirror_ratio_test::references {0 0 0 0 0 0 0 0 0.101} $mirror_ratio_test::cells] \
        [mirror_ratio_test::misread $values {0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 -0.100898 -0.100898}] \
        [llength [deck_cases::outside mirror_reference $mirror_ratio_test::references]]
} -result {{} {} 1}

test mirror-reference-long-lost "a long mirror's reference source without a value fails the deck" -body {
    mirror_ratio_test::run exact {{I9 vdd sense9 1e-05} {I9 vdd sense9}}
} -returnCodes error -match glob -result {mirror_ratio: dropped: *}

test mirror-reference-lost "a reference source without a value fails the deck" -body {
    mirror_ratio_test::run exact {{I3 vdd sense3 1e-05} {I3 vdd sense3}}
} -returnCodes error -match glob -result {mirror_ratio: dropped: *}

# ngspice can't divide the outputs by a zero reference, prints an error
# and goes on with the last value of the error vector.
test mirror-reference-lost-unchecked "without the dropped-line check the same deck gives no readings" -body {
    mirror_ratio_test::run exact {{I3 vdd sense3 1e-05} {I3 vdd sense3}} -post 0
} -returnCodes error -match glob -result {mirror_ratio: ngspice error on exact: *divide*}

# BROKEN NETLISTS
test mirror-ratio-no-p-fold "a case without mirror_p_fold gives no readings" -body {
    mirror_ratio_test::run no_p_fold
} -returnCodes error -match glob -result {mirror_ratio: *}

# Part of OUT1 has no value. Read without it, OUT1 would be 0.5 % low and pass.
test mirror-ratio-garbled "a source line without a value gives no readings" -body {
    mirror_ratio_test::run garbled
} -returnCodes error -match glob -result {mirror_ratio: *}

test mirror-ratio-no-n-sink "a case without mirror_n_sink gives no readings" -body {
    mirror_ratio_test::run no_n_sink
} -returnCodes error -match glob -result {mirror_ratio: ngspice failed on no_n_sink: *unknown subckt*}

test mirror-ratio-no-n-long "a case without mirror_n_long gives no readings" -body {
    mirror_ratio_test::run no_n_long
} -returnCodes error -match glob -result {mirror_ratio: ngspice failed on no_n_long: *unknown subckt*}

test mirror-ratio-no-kit-device "a case without a model of the kit device gives no readings" -body {
    mirror_ratio_test::run exact {} -include {}
} -returnCodes error -match glob -result {mirror_ratio: ngspice failed on exact: *unknown subckt*}

# Part of the sink's OUT2 has no value. Read without it, OUT2 would be 0.5 % low and pass.
test mirror-ratio-garbled-sink "a sink source line without a value gives no readings" -body {
    mirror_ratio_test::run garbled_sink
} -returnCodes error -match glob -result {mirror_ratio: dropped: *}

test mirror-ratio-garbled-sink-unchecked "without the dropped-line check the same case passes the row" -body {
    set values [mirror_ratio_test::run garbled_sink {} -post 0]
    list [lindex $values [lsearch $mirror_ratio_test::outputs mirror_n_sink:OUT2]] \
        [deck_cases::outside mirror_ratio $values]
} -result {-0.5 {}}

test mirror-ratio-no-case "a missing case netlist is an error" -body {
    mirror_ratio_test::run absent
} -returnCodes error -match glob -result {mirror_ratio: no case netlist *}

namespace delete mirror_ratio_test
cleanupTests
