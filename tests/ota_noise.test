package require tcltest
namespace import -force ::tcltest::*

source [file join $::env(KIESEL_ROOT) tests deck_cases.tcl]

namespace eval noise_test {
    variable root $::env(KIESEL_ROOT)
    variable folder [file join [temporaryDirectory] ota_noise]
    variable output ""
}

# DECK RUN
# The deck leaves its operating point and noise files in the folder that
# ngspice runs in, so the run is made in deck_cases' scratch folder for the
# bench, cleared of the last case's files. The post script then sums them.
# Parameters of the ideal stand-in (g, rout, draw) go on the deck's
# instance line, and -bench {text replacement ...} changes the bench.
proc noise_test::run {case args} {
    variable root
    variable folder
    variable output
    set substitutions [list {{vdd}} 3.3]
    if {[lindex $args 0] eq "-bench"} {
        lappend substitutions {*}[lindex $args 1]
        set args [lrange $args 2 end]
    }
    if {[llength $args]} {
        lappend substitutions {cmfb cmfb ota} "cmfb cmfb ota $args"
    }
    file mkdir $folder
    file delete -force [file join $folder operating_point.txt] [file join $folder noise_totals.txt]
    set here [pwd]
    cd $folder
    try {
        lassign [deck_cases::run ota_noise $case closed_loop_gain 1 -substitute $substitutions] values output
    } finally {
        cd $here
    }
    if {[catch {exec python3 [file join $root benches noise_terms.py] x1 [file join $folder $case.log]} post]} {
        error "ota_noise: $post"
    }
    append output \n $post
    return $values
}

proc noise_test::figure {name} {
    variable output
    set values [deck_cases::figure $output $name]
    if {[llength $values] != 1} {
        error "[llength $values] values of $name"
    }
    return [lindex $values 0]
}

# empty when a figure lies within 0.1 % of its hand value, the accuracy of
# ngspice's integration over 20 points a decade, or within another share
proc noise_test::near {name expected {relative 1e-3}} {
    set value [figure $name]
    if {abs($value - $expected) > $relative * $expected} {
        return "$name $value, by hand $expected"
    }
    return ""
}

# Input-referred noise of the stand-in by hand: the resistor's 4kTR at the
# input of a one-pole loop, pole 2 g f / (2 pi Ceff), integrated over the
# bench's band of 1 kHz to 30 GHz and divided by the stage gain of 2.
proc noise_test::hand {g} {
    set kt [expr {1.380649e-23 * 300.15}]
    set cs 0.98596e-12
    set cf 0.98596e-12
    set cp 0.03e-12
    set load [expr {2.36192e-12 + 20e-15}]
    set feedback [expr {$cf / ($cs + $cf + $cp)}]
    set effective [expr {$load + $cf * ($cs + $cp) / ($cs + $cf + $cp)}]
    set pole [expr {2 * $g * $feedback / (2 * acos(-1) * $effective)}]
    set output [expr {4 * $kt * 10e3 / $feedback ** 2 * $pole * (atan(30e9 / $pole) - atan(1e3 / $pole))}]
    return [expr {1e6 * sqrt($output) / 2}]
}

# IDEAL STAND-IN
test ota-noise-ideal "the stand-in's resistor noise integrates to its hand value" -body {
    noise_test::run ideal
    list [noise_test::near input_uv [noise_test::hand 0.5e-3]] [noise_test::figure input_flicker_uv]
} -result {{} 0}

test ota-noise-ideal-expected "the stand-in reads the bench's capacitors, a gain of 2 and its own draw" -body {
    noise_test::run ideal
    deck_cases::misread [lmap name {feedback_pf sample_pf parasitic_pf load_pf closed_loop_gain supply_ma} {
            noise_test::figure $name
        }] {0.98596 0.98596 0.03 2.36192 2 0.91} {feedback_pf sample_pf parasitic_pf load_pf closed_loop_gain supply_ma}
} -result {}

test ota-noise-ideal-kept "the noise resistor and the bias resistor are the stand-in's kept sources" -body {
    noise_test::run ideal
    list [noise_test::figure kept_devices] [noise_test::figure left_out_devices]
} -result {2 0}

# A resistor's noise does not scale with the transconductance, so twice the
# bandwidth gives twice the noise power.
test ota-noise-faster "a stand-in with twice the transconductance reads its own hand value" -body {
    noise_test::run ideal g=1m
    noise_test::near input_uv [noise_test::hand 1e-3]
} -result {}

# SWITCH LEFT OUT
# The switch's channel noise reaches the output and ngspice's own total
# carries it, but the figure keeps only the resistor. The switch itself
# moves the resistor's reading by 0.11 %, so the case is held to 0.5 %.
test ota-noise-switch "an on switch in the signal path is left out of the figure" -body {
    noise_test::run switch
    regexp {every device: (\S+) uV} $noise_test::output -> everything
    list \
        [noise_test::near input_uv [noise_test::hand 0.05e-3] 5e-3] \
        [noise_test::figure left_out_devices] \
        [expr {$everything > 1.2 * [noise_test::figure output_uv]}]
} -result {{} 1 1}

# EXPECTATIONS JUST PAST THEIR BOUNDS
# An output resistance to VCM leaves a loop gain T = 2 g f rout, and the
# stage gain falls short of 2 by 1 / (1 + T): 1.05 % and 0.95 %.
test ota-noise-gain-low "a stage gain 1.05 % short voids the run" -body {
    noise_test::run ideal rout=191345
} -returnCodes error -match glob -result {ota_noise: ngspice error on ideal: *closed_loop_gain_off*}

test ota-noise-gain-inside "a stage gain 0.95 % short passes" -body {
    noise_test::run ideal rout=211700
    deck_cases::misread [list [noise_test::figure gain_error_pct]] {-0.95} gain_error_pct 0.005
} -result {}

test ota-noise-supply-low "0.4305 mA from the supply voids the run" -body {
    noise_test::run ideal draw=0.4205m
} -returnCodes error -match glob -result {ota_noise: ngspice error on ideal: *supply_current_low*}

test ota-noise-supply-inside "0.4315 mA from the supply passes" -body {
    noise_test::run ideal draw=0.4215m
    deck_cases::misread [list [noise_test::figure supply_ma]] {0.4315} supply_ma 1e-6
} -result {}

# A closed-loop bandwidth of 303 MHz and of 297 MHz against the 300 MHz that
# the band up to 30 GHz allows
test ota-noise-band-narrow "a closed-loop bandwidth above 300 MHz voids the run" -body {
    noise_test::run ideal g=5.406m
} -returnCodes error -match glob -result {ota_noise: ngspice error on ideal: *band_too_narrow*}

test ota-noise-band-inside "a closed-loop bandwidth just under 300 MHz passes" -body {
    noise_test::run ideal g=5.30m
    expr {[noise_test::figure bandwidth_mhz] > 295 && [noise_test::figure bandwidth_mhz] < 300}
} -result 1

# BROKEN TESTBENCH
test ota-noise-load-unit "a load capacitor written without its unit voids the run" -body {
    noise_test::run ideal -bench {{CLP outp 0 {load}} {CLP outp 0 2.36192}}
} -returnCodes error -match glob -result {ota_noise: ngspice error on ideal: *capacitor_not_as_written*}

# BROKEN STAND-INS
test ota-noise-no-hold "a common mode that CMFB_IN does not move voids the run" -body {
    noise_test::run no_hold
} -returnCodes error -match glob -result {ota_noise: ngspice error on no_hold: *held_point_not_found*}

test ota-noise-garbled "a supply draw without a value fails the deck's check for dropped lines" -body {
    noise_test::run garbled
} -returnCodes error -match glob -result {ota_noise: dropped: *has no value*}

test ota-noise-garbled-noise "a noise resistor line without a value fails the deck" -body {
    noise_test::run garbled_noise
} -returnCodes error -match glob -result {ota_noise: ngspice failed on garbled_noise: *}

test ota-noise-no-ota "a case without the ota subcircuit gives no readings" -body {
    noise_test::run no_ota
} -returnCodes error -match glob -result {ota_noise: *}

test ota-noise-no-case "a missing case netlist is an error" -body {
    noise_test::run absent
} -returnCodes error -match glob -result {ota_noise: no case netlist *}

namespace delete noise_test
cleanupTests
