package require tcltest
namespace import -force ::tcltest::*

source [file join $::env(KIESEL_ROOT) tests deck_cases.tcl]

namespace eval stage_test {
    variable root $::env(KIESEL_ROOT)
    variable output {}
}

# DECK RUN
# The supply that the sign-off tool fills in is set to 3.3 V, the sizing's
# parameters are read from the clone, because the noise bench runs in its
# own folder, and the stand-in's load replaces the built one. The whole
# output of the last run is kept, so that its other figures can be read.
proc stage_test::run {bench case figure count args} {
    variable root
    variable output
    set output {}
    set substitutions [list {{vdd}} 3.3 sizing/stage.param [file join $root sizing stage.param] \
        {.include build/stage/stage_load.spice} {}]
    if {[lindex $args 0] eq "-bench"} {
        lappend substitutions {*}[lindex $args 1]
        set args [lrange $args 2 end]
    }
    lassign [deck_cases::run $bench $case $figure $count -substitute $substitutions {*}$args] values output
    return $values
}

# The noise bench leaves its operating point and noise files in the folder
# that ngspice runs in, so it runs in deck_cases' scratch folder for the
# bench, cleared of the last case's files. The post script then sums them.
proc stage_test::noise {case args} {
    variable root
    variable output
    set folder [file join [temporaryDirectory] mdac_noise]
    file mkdir $folder
    file delete -force [file join $folder operating_point.txt] [file join $folder noise_totals.txt]
    set here [pwd]
    cd $folder
    try {
        set values [run mdac_noise $case closed_loop_gain 1 {*}$args]
    } finally {
        cd $here
    }
    if {[catch {exec python3 [file join $root benches stage_noise.py] x1 [file join $folder $case.log]} post]} {
        error "mdac_noise: $post"
    }
    append output \n $post
    return $values
}

proc stage_test::figure {name} {
    variable output
    set values [deck_cases::figure $output $name]
    if {[llength $values] != 1} {
        error "[llength $values] values of $name"
    }
    return [lindex $values 0]
}

# empty when a figure lies within a share of its hand value
proc stage_test::near {name expected {relative 1e-3}} {
    set value [figure $name]
    if {abs($value - $expected) > $relative * abs($expected)} {
        return "$name $value, by hand $expected"
    }
    return ""
}

proc stage_test::outside {row values} {
    deck_cases::outside $row $values mdac
}

# Input-referred noise of the noise stand-in by hand: the resistor's 4kTR
# at the input of a one-pole loop, pole 2 g f / (2 pi Ceff), integrated
# over the bench's band of 1 kHz to 30 GHz and divided by the stage gain of
# 2. Ceff holds the load, the bench's 20 fF of wiring, the plate and Cf in
# series with Cs + Cp.
proc stage_test::hand_noise {resistance g} {
    set kt [expr {1.380649e-23 * 300.15}]
    set cs 0.98596e-12
    set cf 0.98596e-12
    set cp 0.3e-12
    set load [expr {1.5e-12 + 20e-15 + 0.2e-12}]
    set feedback [expr {$cf / ($cs + $cf + $cp)}]
    set effective [expr {$load + $cf * ($cs + $cp) / ($cs + $cf + $cp)}]
    set pole [expr {2 * $g * $feedback / (2 * acos(-1) * $effective)}]
    set output [expr {4 * $kt * $resistance / $feedback ** 2 * $pole * (atan(30e9 / $pole) - atan(1e3 / $pole))}]
    return [expr {1e6 * sqrt($output) / 2}]
}

# LOOP GAIN
# beta = Cf / (Cf + Cs + Cp) = 0.98596 / 2.27192 = 0.433977. Each output
# holds 1.5 pF of load, 0.1 pF of its own, 20 fF of the bench's wiring,
# 0.2 pF on the Cf plate through the 1 ohm flip switch, and Cf in series
# with Cs + Cp (0.558078 pF), 2.378078 pF in all, so gm beta / (2 pi C) =
# 58.09 MHz. With the folding pole f2 = 1 / (2 pi 1 kohm 300 fF) =
# 530.5 MHz the loop gain falls to 1 at fu^2 = f2^2 (sqrt(1 + 4 (58.09 /
# f2)^2) - 1) / 2, so fu = 57.75 MHz, and the margin is 90 - atan(fu / f2)
# + atan(f1 / fu) = 83.80 deg with the output pole f1 = 200 nS / (2 pi C) =
# 13.4 kHz. At 10 Hz the loop gain is gm beta Ro = 4340, 72.75 dB.
test stage-loopgain-exact "unity gain, margin and low-frequency gain of a two-pole loop" -body {
    set values [stage_test::run mdac_loopgain exact phase_margin_deg 1]
    concat [deck_cases::misread $values {83.801} margin 0.05] [stage_test::near unity_gain_mhz 57.747 1e-3] \
        [stage_test::near dc_gain_db 72.749 1e-4]
} -result {}

# The probe drives Cf in series with the summing node's divider and the
# plate to ground: Cf + 0.2 pF / (1 - beta) = 0.98596 + 0.35334 pF.
test stage-loopgain-probe "the probe sees Cf and the plate, and the divider reads beta" -body {
    stage_test::run mdac_loopgain exact phase_margin_deg 1
    concat [stage_test::near probe_pf 1.3393 1e-4] [stage_test::near feedback_100mhz 0.433977 1e-4]
} -result {}

test stage-loopgain-exact-inside "the exact stand-in meets the margin row" -body {
    stage_test::outside phase_margin [stage_test::run mdac_loopgain exact phase_margin_deg 1]
} -result {}

# The folding resistance goes to 6.124 kohm, so f2 = 86.63 MHz and the same
# steps give fu = 50.25 MHz and 59.90 deg.
test stage-loopgain-margin-low "59.90 deg lies outside the row" -body {
    set values [stage_test::run mdac_loopgain margin_low phase_margin_deg 1]
    list [deck_cases::misread $values {59.900} margin 0.05] [stage_test::near unity_gain_mhz 50.248 1e-3] \
        [stage_test::outside phase_margin $values]
} -result [list {} {} 59.8873]

test stage-loopgain-no-hold "a stand-in whose CMFB node moves nothing voids the run" -body {
    stage_test::run mdac_loopgain no_hold phase_margin_deg 1
} -returnCodes error -match glob -result {mdac_loopgain: ngspice error on no_hold: *held_point_not_found*}

test stage-loopgain-wrong-decision "a held point that decodes as D = -1 voids the run" -body {
    stage_test::run mdac_loopgain wrong_decision phase_margin_deg 1
} -returnCodes error -match glob -result {mdac_loopgain: ngspice error on wrong_decision: *decision_not_zero*}

test stage-loopgain-off-feedback "a probe that sees less than Cf voids the run" -body {
    stage_test::run mdac_loopgain off_feedback phase_margin_deg 1
} -returnCodes error -match glob -result {mdac_loopgain: ngspice error on off_feedback: *probe_not_on_feedback*}

test stage-loopgain-garbled "a resistor line without a value fails the run" -body {
    stage_test::run mdac_loopgain garbled phase_margin_deg 1
} -returnCodes error -match glob -result {mdac_loopgain: dropped: *routn*}

test stage-loopgain-no-case "a missing case netlist is an error" -body {
    stage_test::run mdac_loopgain absent phase_margin_deg 1
} -returnCodes error -match glob -result {mdac_loopgain: no case netlist *}

# CLOSED-LOOP STEP
# The step source sits between FBP and OUTP, so the output answers with
# -(gm beta + s Cx (1 + s tau2)) / ((G + s C)(1 + s tau2) + gm beta), where
# Cx = Cf (1 - beta) + 0.2 pF is the feed-forward through Cf and the plate.
# Its poles and residues give 19.9954 mV settled (T0 / (1 + T0) of 20 mV)
# and no overshoot at 83.80 deg, and 6.043 % at 59.90 deg, where a loop of
# two poles alone would give 8.87 %. The bench's 0.1 ns steps read 6.060 %.
test stage-step-exact "no overshoot at 83.80 deg" -body {
    set values [stage_test::run mdac_loop_step exact overshoot_pct 1]
    concat [deck_cases::misread $values {0} overshoot 1e-6] [stage_test::near settled_step_mv 19.9954 1e-5]
} -result {}

test stage-step-margin-low "6.04 % of overshoot at 59.90 deg" -body {
    set values [stage_test::run mdac_loop_step margin_low overshoot_pct 1]
    deck_cases::misread $values {6.043} overshoot 0.03
} -result {}

# 57.6 kohm of output resistance leaves a loop gain of 50, and the step
# settles 2 % short.
test stage-step-weak "a step that settles 2 % short voids the run" -body {
    stage_test::run mdac_loop_step weak overshoot_pct 1
} -returnCodes error -match glob -result {mdac_loop_step: ngspice error on weak: *step_not_followed*}

test stage-step-garbled "a resistor line without a value fails the run" -body {
    stage_test::run mdac_loop_step garbled overshoot_pct 1
} -returnCodes error -match glob -result {mdac_loop_step: dropped: *routn*}

# NOISE
# With switches of 1 mohm the resistor's noise matches its hand value to
# 0.1 %, and the sampled term is 2kT / (Cs + Cf) at 27 C, 64.831 uV.
test stage-noise-ideal "the resistor's noise and the sampled term read their hand values" -body {
    stage_test::noise ideal
    concat [stage_test::near devices_uv [stage_test::hand_noise 10e3 0.5e-3]] [stage_test::near sampled_uv 64.8308 1e-5]
} -result {}

test stage-noise-total "the figure is the power sum of the devices, the switches and the sampled term" -body {
    stage_test::noise ideal
    set sum [expr {sqrt([stage_test::figure devices_uv] ** 2 + [stage_test::figure switches_uv] ** 2
        + [stage_test::figure sampled_uv] ** 2)}]
    stage_test::near input_uv $sum 1e-5
} -result {}

test stage-noise-measured "the bench reads Cf, Cs, the switches and a stage gain of 2" -body {
    stage_test::noise switches
    deck_cases::misread [lmap name {feedback_pf feedback_n_pf sample_pf closed_loop_gain zero_ron_ohm flip_p_ron_ohm} {
            stage_test::figure $name
        }] {0.98596 0.98596 0.98596 2 100 100} {feedback_pf feedback_n_pf sample_pf closed_loop_gain zero_ron_ohm flip_p_ron_ohm}
} -result {}

# Noisy switches are counted twice, once as the stand-in's own resistors and
# once as the bench's 4kT Ron, and the two readings agree.
test stage-noise-replacement "the bench's 4kT Ron equals the switch resistor's own noise" -body {
    stage_test::noise switches_noisy
    set own {}
    foreach block {rflipp rzero} {
        regexp "block $block: 1 kept, (\\S+) uV thermal" $stage_test::output -> value
        lappend own $value
    }
    deck_cases::misread [list [stage_test::figure switch_flip_p_uv] [stage_test::figure switch_zero_uv]] $own \
        {switch_flip_p_uv switch_zero_uv} 0.01
} -result {}

test stage-noise-noiseless-switches "noiseless switches are counted once, by the bench" -body {
    stage_test::noise switches
    list [string match "*block rflipp*" $stage_test::output] [expr {[stage_test::figure switches_uv] > 20}]
} -result {0 1}

test stage-noise-past "200.1 uV lies outside the row" -body {
    stage_test::noise past
    stage_test::outside input_noise [list [stage_test::figure input_uv]]
} -result 200.103

test stage-noise-inside "199.9 uV meets the row" -body {
    stage_test::noise inside
    list [stage_test::outside input_noise [list [stage_test::figure input_uv]]] [stage_test::figure input_uv]
} -result {{} 199.902}

test stage-noise-feedback-high "Cf 5.1 % above the sizing voids the run" -body {
    stage_test::noise feedback_high
} -returnCodes error -match glob -result {mdac_noise: ngspice error on feedback_high: *capacitor_not_as_sized*}

test stage-noise-feedback-inside "Cf 4.9 % above the sizing passes" -body {
    stage_test::noise feedback_inside
    stage_test::near feedback_pf [expr {1.049 * 0.98596}] 1e-4
} -result {}

test stage-noise-sample-low "Cs 5.1 % below the sizing voids the run" -body {
    stage_test::noise sample_low
} -returnCodes error -match glob -result {mdac_noise: ngspice error on sample_low: *capacitor_not_as_sized*}

test stage-noise-switch-open "ZERO switches of 10.1 kohm void the run" -body {
    stage_test::noise switch_open
} -returnCodes error -match glob -result {mdac_noise: ngspice error on switch_open: *switch_not_on*}

test stage-noise-wrong-decision "a held point that decodes as D = -1 voids the run" -body {
    stage_test::noise wrong_decision
} -returnCodes error -match glob -result {mdac_noise: ngspice error on wrong_decision: *decision_not_zero*}

# Without its value the noise resistor is dropped, the transconductor's
# gate floats and no operating point is found.
test stage-noise-garbled "a resistor line without a value fails the run" -body {
    stage_test::noise garbled
} -returnCodes error -match glob -result {mdac_noise: ngspice * on garbled: *}

# START-UP
# The stand-in's common mode is 1 V above VCM at the end of the ramp and
# falls with tau. The kth read lies k periods and half an edge after it, so
# the common mode is inside 10 mV from the first k with (k 100 ns + 0.1 ns)
# / tau >= ln 100: the 10th read at 200 ns, the 30th at 640 ns and the
# 31st at 662 ns. The short form stops three reads later.
test stage-startup-exact "10 cycles with a 200 ns time constant" -body {
    set values [stage_test::run mdac_startup exact cycles 1]
    list $values [stage_test::figure reads_made] [stage_test::near last_error_mv [expr {1000 * exp(-1200.1 / 200)}] 1e-3]
} -result {10 12 {}}

test stage-startup-below "a common mode that comes from below counts the same" -body {
    stage_test::run mdac_startup below cycles 1
} -result 10

test stage-startup-inside "30 cycles meet the row" -body {
    set values [stage_test::run mdac_startup inside cycles 1]
    list $values [stage_test::outside startup $values]
} -result {30 {}}

test stage-startup-past "31 cycles lie outside the row" -body {
    set values [stage_test::run mdac_startup past cycles 1]
    list $values [stage_test::outside startup $values]
} -result {31 31}

# A 30 mV bump 100 ns wide, centred on the 12th read, adds 11 mV at the
# 11th and 13th. The 10th read is inside, the 11th to 13th are not, and the
# count starts again at the 14th.
test stage-startup-bump "a common mode that leaves the window is counted from its return" -body {
    stage_test::run mdac_startup bump cycles 1
} -result 14

# The long form asks ten reads in a row.
test stage-startup-long "the long form confirms over ten reads" -body {
    set values [stage_test::run mdac_startup exact cycles 1 -bench {{confirm = 3 } {confirm = 10 }}]
    list $values [stage_test::figure reads_made]
} -result {10 19}

test stage-startup-slow "a common mode still outside after 33 reads voids the run" -body {
    stage_test::run mdac_startup slow cycles 1
} -returnCodes error -match glob -result {mdac_startup: ngspice error on slow: *common_mode_not_settled*}

test stage-startup-short-ramp "a ramp that stops short of the supply voids the run" -body {
    stage_test::run mdac_startup exact cycles 1 -bench {{VDD vdd 0 pwl(0 0 {ramp} {supply})} {VDD vdd 0 pwl(0 0 {ramp} {supply - 0.01})}}
} -returnCodes error -match glob -result {mdac_startup: ngspice error on exact: *}

test stage-startup-garbled "a source line without its expression fails the run" -body {
    stage_test::run mdac_startup garbled cycles 1
} -returnCodes error -match glob -result {mdac_startup: ngspice failed on garbled: *}

namespace delete stage_test
cleanupTests
