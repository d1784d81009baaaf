package require tcltest
namespace import -force ::tcltest::*

source [file join $::env(KIESEL_ROOT) cells schematics.tcl]

namespace eval schematics_test {
    variable cases [file join $::env(KIESEL_ROOT) tests cases schematics]
}

proc schematics_test::assemble {name} {
    variable cases
    schematics::assemble [file join $cases cells $name.spice] [file join $cases cells] [file join $cases parts]
}

# the subcircuits an assembled netlist defines, in order
proc schematics_test::defined {text} {
    set names {}
    foreach line [split $text \n] {
        if {[regexp {^\.subckt (\S+)} $line -> name]} {
            lappend names $name
        }
    }
    return $names
}

test schematics-nested "a cell and the parts of the cells it calls, each once" -body {
    lsort [schematics_test::defined [schematics_test::assemble top]]
} -result {middle part_one part_two top}

test schematics-top-last "the hand-written cell comes last" -body {
    lindex [schematics_test::defined [schematics_test::assemble top]] end
} -result top

test schematics-kit-left "kit devices are left to the simulator" -body {
    string match *sky130_fd_pr__nfet_g5v0d10v5* [join [schematics_test::defined [schematics_test::assemble top]]]
} -result 0

test schematics-continuation "a call on a continuation line is found" -body {
    expr {"part_two" in [schematics_test::defined [schematics_test::assemble middle]]}
} -result 1

test schematics-unknown "a call that is neither a cell nor a part is an error" -body {
    schematics_test::assemble unknown
} -returnCodes error -match glob -result {unknown.spice calls no_such_part, which is neither*}

test schematics-garbled "an instance line without a subcircuit is an error" -body {
    schematics_test::assemble garbled
} -returnCodes error -match glob -result {cannot read the instance line*}

test schematics-misnamed "a part file that does not define its own name is an error" -body {
    schematics_test::assemble misnamed_call
} -returnCodes error -match glob -result {*misnamed.spice does not define misnamed}

namespace delete schematics_test
cleanupTests
