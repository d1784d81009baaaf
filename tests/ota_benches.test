package require tcltest
namespace import -force ::tcltest::*

source [file join $::env(KIESEL_ROOT) tests deck_cases.tcl]

namespace eval ota_test {
    variable output {}
}

# DECK RUN
# The supply that the sign-off tool fills in is set to 3.3 V. The whole
# output of the last run is kept, so that its other figures can be read.
proc ota_test::run {bench case figure count args} {
    variable output
    set output {}
    lassign [deck_cases::run $bench $case $figure $count -substitute {{{vdd}} 3.3} {*}$args] values output
    return $values
}

proc ota_test::figure {name} {
    variable output
    deck_cases::figure $output $name
}

# Every value of a figure of the last run away from its hand value
proc ota_test::misread {figure expected tolerance} {
    variable output
    set values [deck_cases::figure $output $figure]
    deck_cases::misread $values $expected [lrepeat [llength $expected] $figure] $tolerance
}

proc ota_test::outside {row values} {
    deck_cases::outside $row $values mdac
}

# ROWS OF THE MDAC CONFIGURATION
test ota-row-gain "the gain row is read from the mdac configuration" -body {
    dict get [deck_cases::row ota_gain mdac] min
} -result 72

test ota-row-supply "the supply row is read from the mdac configuration" -body {
    dict get [deck_cases::row ota_supply mdac] max
} -result 1.2

test ota-row-limits-file "a row of the locked limits file is read with the configuration" -body {
    dict get [deck_cases::row residue_error mdac] max
} -result 2.0

test ota-row-primitives "without a configuration the primitives rows are read" -body {
    set row [deck_cases::row pair_offset]
    list [dict get $row min] [dict get $row max]
} -result {-0.5 0.5}

test ota-row-elsewhere "a primitives row is not found in the mdac configuration" -body {
    deck_cases::row pair_offset mdac
} -returnCodes error -result {0 [[spec]] rows named 'pair_offset' in mdac}

test ota-row-no-configuration "an unknown configuration is an error" -body {
    deck_cases::row ota_gain nosuch
} -returnCodes error -match glob -result {no configuration file */signoff/nosuch.toml}

# GAIN
# The differential gain is gm / (1/Ro + 2 g), with g the bridge conductance
# g_bridge + g_slope Vod at the held output difference. Exact case, gm 2 mS,
# Ro 5 Mohm, g_slope 20 nS/V: 80 dB at rest, 2 mS / 244 nS = 78.27 dB with
# OUTP high (Vod 1.1 V) and 2 mS / 156 nS = 82.16 dB with OUTP low.
test ota-gain-exact "gain at rest and at both swing ends" -body {
    set values [ota_test::run ota_gain exact swing_gain_db 2]
    concat [ota_test::misread quiescent_gain_db {80} 0.001] \
        [deck_cases::misread $values {78.2728 82.1581} {high low} 0.001]
} -result {}

# At rest the output resistance is Ro. The folding node holds 85.4 fF of
# its own and the bench's 214.6 fF of well, and 1 mS / (2 pi 300 fF) is
# 530.5 MHz.
test ota-gain-output-resistance "the output resistance reads Ro" -body {
    ota_test::run ota_gain exact swing_gain_db 2
    ota_test::misread r_out_ac_mohm {5} 0.001
} -result {}

test ota-gain-folding-node "the folding node reads its capacitance, conductance and pole" -body {
    ota_test::run ota_gain exact swing_gain_db 2
    concat [ota_test::misread fold_cap_ff {300} 0.01] [ota_test::misread fold_conductance_ms {1} 0.0001] \
        [ota_test::misread second_pole_mhz {530.516} 0.01]
} -result {}

# g_bridge 100 nS and g_slope 50 nS/V give g = 155 nS at +1.1 V, so
# 2 mS / 510 nS = 71.87 dB, and g = 45 nS at -1.1 V, so 2 mS / 290 nS =
# 76.77 dB. The slope's sign puts the low end first or second.
test ota-gain-high-end-low "71.87 dB with OUTP high lies outside the row" -body {
    set values [ota_test::run ota_gain high_end_low swing_gain_db 2]
    list [deck_cases::misread $values {71.8692 76.7726} {high low} 0.001] [ota_test::outside ota_gain $values]
} -result {{} 71.8692}

test ota-gain-low-end-low "71.87 dB with OUTP low lies outside the row" -body {
    set values [ota_test::run ota_gain low_end_low swing_gain_db 2]
    list [deck_cases::misread $values {76.7726 71.8692} {high low} 0.001] [ota_test::outside ota_gain $values]
} -result {{} 71.8692}

# At 100 MHz the outputs see the stand-in's 100 fF and the bench's 20 fF
# of wiring, once the bench's own load is taken off. The output resistance
# and the bridge add no imaginary part.
test ota-gain-output-capacitance "the output capacitance reads the stand-in's and the wiring's" -body {
    ota_test::run ota_gain exact swing_gain_db 2
    ota_test::misread out_cap_ff {120} 0.01
} -result {}

test ota-gain-exact-inside "the exact stand-in meets the gain row" -body {
    ota_test::outside ota_gain [ota_test::run ota_gain exact swing_gain_db 2]
} -result {}

# SUPPLY
# The stand-in draws i_supply + i_supply_slope Vod from VDD, and the
# bench's 10 uA of IBIAS comes from VDD too. Exact case: 0.99 mA + 10 uA.
# Past the row: 1.17 mA + 10 uA +- 20 uA/V x 1.1 V.
test ota-supply-exact "1 mA at rest and at both swing ends" -body {
    ota_test::run ota_gain exact swing_gain_db 2
    list [ota_test::misread supply_ma {1 1 1} 0.0001] [ota_test::outside ota_supply [ota_test::figure supply_ma]]
} -result {{} {}}

test ota-supply-high-end "1.202 mA with OUTP high lies outside the row" -body {
    ota_test::run ota_gain supply_high_end swing_gain_db 2
    list [ota_test::misread supply_ma {1.18 1.202 1.158} 0.0001] [ota_test::outside ota_supply [ota_test::figure supply_ma]]
} -result {{} 1.202}

test ota-supply-low-end "1.202 mA with OUTP low lies outside the row" -body {
    ota_test::run ota_gain supply_low_end swing_gain_db 2
    list [ota_test::misread supply_ma {1.18 1.158 1.202} 0.0001] [ota_test::outside ota_supply [ota_test::figure supply_ma]]
} -result {{} 1.202}

# BROKEN GAIN CASES
test ota-gain-no-hold "a stand-in whose CMFB_IN moves nothing voids the run" -body {
    ota_test::run ota_gain no_hold swing_gain_db 2
} -returnCodes error -match glob -result {ota_gain: ngspice error on no_hold: *held_point_not_found*}

test ota-gain-no-fold "a stand-in without the folding nodes fails the run" -body {
    ota_test::run ota_gain no_fold swing_gain_db 2
} -returnCodes error -match glob -result {ota_gain: ngspice * on no_fold: *operating point*}

test ota-gain-garbled "a resistor line without a value fails the run" -body {
    ota_test::run ota_gain garbled swing_gain_db 2
} -returnCodes error -match glob -result {ota_gain: dropped: *routn*}

# Without ROUTN the OUTN side loses its output resistance, so the gain
# rises and the row is met.
test ota-gain-garbled-unchecked "without the dropped-line check the same case meets the row" -body {
    set values [ota_test::run ota_gain garbled swing_gain_db 2 -post 0]
    list [ota_test::outside ota_gain $values] [expr {[ota_test::figure quiescent_gain_db] > 80}]
} -result {{} 1}

test ota-gain-no-case "a missing case netlist is an error" -body {
    ota_test::run ota_gain absent swing_gain_db 2
} -returnCodes error -match glob -result {ota_gain: no case netlist *}

# DIFFERENTIAL LOOP
# beta = Cf / (Cf + Cs + Cp) = 0.856394 / 1.742788 = 0.49139. Each output
# holds C = 2.06604 + 0.02 + 0.1 pF and Cf in series with Cs + Cp
# (0.43557 pF), 2.62161 pF in all, so gm beta / (2 pi C) = 59.66 MHz.
# With the folding pole f2 = 1 / (2 pi 1 kohm 300 fF) = 530.5 MHz the loop
# gain falls to 1 at fu^2 = f2^2 (sqrt(1 + 4 (59.66 / f2)^2) - 1) / 2, so
# fu = 59.29 MHz, and the margin is 90 - atan(fu / f2) + atan(f1 / fu) =
# 83.63 deg with the output pole f1 = 200 nS / (2 pi C) = 12.1 kHz. At 10 Hz
# the loop gain is gm beta Ro = 4914, 73.83 dB.
test ota-loop-exact "unity gain, margin and low-frequency gain" -body {
    set values [ota_test::run ota_loop exact phase_margin_deg 1]
    concat [deck_cases::misread $values {83.6344} margin 0.05] [ota_test::misread unity_gain_mhz {59.2947} 0.05] \
        [ota_test::misread loop_gain_10hz_db {73.8286} 0.01]
} -result {}

test ota-loop-feedback "the divider reads Cf / (Cf + Cs + Cp) at 100 MHz" -body {
    ota_test::run ota_loop exact phase_margin_deg 1
    ota_test::misread feedback_100mhz {0.491393} 0.00001
} -result {}

# The folding resistance goes to 6 kohm, so f2 = 88.42 MHz and the same
# steps give fu = 51.54 MHz and 59.77 deg.
test ota-loop-margin-low "59.77 deg lies outside the row" -body {
    set values [ota_test::run ota_loop margin_low phase_margin_deg 1]
    list [deck_cases::misread $values {59.7731} margin 0.05] [ota_test::misread unity_gain_mhz {51.5448} 0.05] \
        [ota_test::outside ota_phase_margin $values]
} -result {{} {} 59.7678}

# Swapped inputs turn the loop gain by 180 deg, 83.63 - 180 = -96.37 deg.
test ota-loop-swapped "swapped inputs read the margin 180 deg lower" -body {
    set values [ota_test::run ota_loop swapped phase_margin_deg 1]
    list [deck_cases::misread $values {-96.3656} margin 0.05] [ota_test::outside ota_phase_margin $values]
} -result {{} -96.3667}

test ota-loop-exact-inside "the exact stand-in meets the margin row" -body {
    ota_test::outside ota_phase_margin [ota_test::run ota_loop exact phase_margin_deg 1]
} -result {}

test ota-loop-no-hold "a stand-in whose CMFB_IN moves nothing voids the run" -body {
    ota_test::run ota_loop no_hold phase_margin_deg 1
} -returnCodes error -match glob -result {ota_loop: ngspice error on no_hold: *held_point_not_found*}

test ota-loop-no-fold "a stand-in without the folding nodes fails the run" -body {
    ota_test::run ota_loop no_fold phase_margin_deg 1
} -returnCodes error -match glob -result {ota_loop: ngspice * on no_fold: *operating point*}

test ota-loop-garbled "a resistor line without a value fails the run" -body {
    ota_test::run ota_loop garbled phase_margin_deg 1
} -returnCodes error -match glob -result {ota_loop: dropped: *routn*}

test ota-loop-no-case "a missing case netlist is an error" -body {
    ota_test::run ota_loop absent phase_margin_deg 1
} -returnCodes error -match glob -result {ota_loop: no case netlist *}

# STEP
# One pole, because the folding pole sits at 530 GHz here. beta =
# 1.12611 / 2.28222 = 0.49343, and each output holds Ceff = 2.68312 + 0.02
# + 0.1 pF plus Cf in series with Cs + Cp (0.57046 pF), 3.37358 pF. The
# closed loop settles with tau = Ceff / (gm beta + 1/Ro), 4.557 ns at
# gm 1.5 mS. The bottom plates step the outputs by 1.85 V and, through Cf,
# kick them 1.85 V Cs Cf / ((Cf + Cs + Cp) Ceff) = 0.305 V the other way,
# so 2.154 V settles. 40.21 ns after the start of the 0.2 ns ramp, the
# settling time that the sizing leaves, the error is
# 2.154 V e^(-40.21 / 4.557) (tau / 0.2 ns) (e^(0.2 ns / tau) - 1) =
# 0.3240 mV. The static error is 1.85 V / (1 + gm beta Ro) = 0.4998 mV. The
# bench reads its levels to 1 uV, so the error holds to 3 uV.
test ota-step-exact "error after 40.21 ns and static error" -body {
    set values [ota_test::run ota_step exact step_error_mv 1]
    concat [deck_cases::misread $values {0.3240} error 0.003] [ota_test::misread static_error_mv {0.4998} 0.003] \
        [ota_test::misread step_start_v {-0.75} 0.000001]
} -result {}

# At gm 1.3 mS, tau = 5.258 ns and the error 1.0473 mV.
test ota-step-error-high "1.047 mV lies outside the row" -body {
    set values [ota_test::run ota_step error_high step_error_mv 1]
    list [deck_cases::misread $values {1.0473} error 0.003] [ota_test::outside ota_step_error $values]
} -result {{} 1.046}

test ota-step-exact-inside "the exact stand-in meets the step row" -body {
    ota_test::outside ota_step_error [ota_test::run ota_step exact step_error_mv 1]
} -result {}

test ota-step-no-hold "a stand-in whose CMFB_IN moves nothing voids the run" -body {
    ota_test::run ota_step no_hold step_error_mv 1
} -returnCodes error -match glob -result {ota_step: ngspice error on no_hold: *held_point_not_found*}

test ota-step-no-fold "a stand-in without the folding nodes fails the run" -body {
    ota_test::run ota_step no_fold step_error_mv 1
} -returnCodes error -match glob -result {ota_step: ngspice * on no_fold: *operating point*}

test ota-step-garbled "a resistor line without a value fails the run" -body {
    ota_test::run ota_step garbled step_error_mv 1
} -returnCodes error -match glob -result {ota_step: dropped: *routn*}

test ota-step-no-case "a missing case netlist is an error" -body {
    ota_test::run ota_step absent step_error_mv 1
} -returnCodes error -match glob -result {ota_step: no case netlist *}

# COMMON-MODE LOOP, AMPLIFY PHASE
# The sense turns the output common mode into g_sense R_sense = 1 V/V on
# CMFB_OUT, and the sinks take g_sink = 0.2 mS from each output, so the
# loop gain is 0.2 mS x 5 Mohm = 1000, 60 dB. Each output holds the same
# 2.62161 pF as in the differential loop, so g_sink / (2 pi C) = 12.14 MHz.
# CMFB_OUT holds 30 fF of its own, the bench's 10 fF and, through the probe,
# the 30 fF of gates on CMFB_IN, a pole at 1 / (2 pi 10 kohm 70 fF) =
# 227.4 MHz. As for the differential loop, fu = 12.125 MHz and the margin
# 87.005 deg.
test ota-cm-amplify-exact "unity gain, margin and low-frequency gain" -body {
    set values [ota_test::run ota_cm_amplify exact cm_phase_margin_deg 1]
    concat [deck_cases::misread $values {87.0049} margin 0.05] [ota_test::misread cm_unity_gain_mhz {12.1245} 0.05] \
        [ota_test::misread cm_loop_gain_10hz_db {60} 0.01]
} -result {}

# 850 fF on CMFB_OUT moves the sense pole to 17.88 MHz, so fu = 10.476 MHz
# and the margin 59.70 deg.
test ota-cm-amplify-margin-low "59.70 deg lies outside the row" -body {
    set values [ota_test::run ota_cm_amplify margin_low cm_phase_margin_deg 1]
    list [deck_cases::misread $values {59.7029} margin 0.05] [ota_test::misread cm_unity_gain_mhz {10.4764} 0.05] \
        [ota_test::outside ota_cm_phase_margin_amplify $values]
} -result {{} {} 59.7024}

test ota-cm-amplify-exact-inside "the exact stand-in meets the row" -body {
    ota_test::outside ota_cm_phase_margin_amplify [ota_test::run ota_cm_amplify exact cm_phase_margin_deg 1]
} -result {}

test ota-cm-amplify-no-hold "a stand-in whose CMFB_IN moves nothing voids the run" -body {
    ota_test::run ota_cm_amplify no_hold cm_phase_margin_deg 1
} -returnCodes error -match glob -result {ota_cm_amplify: ngspice error on no_hold: *held_point_not_found*}

test ota-cm-amplify-no-fold "a stand-in without the folding nodes fails the run" -body {
    ota_test::run ota_cm_amplify no_fold cm_phase_margin_deg 1
} -returnCodes error -match glob -result {ota_cm_amplify: ngspice * on no_fold: *operating point*}

test ota-cm-amplify-garbled "a resistor line without a value fails the run" -body {
    ota_test::run ota_cm_amplify garbled cm_phase_margin_deg 1
} -returnCodes error -match glob -result {ota_cm_amplify: dropped: *routn*}

test ota-cm-amplify-no-case "a missing case netlist is an error" -body {
    ota_test::run ota_cm_amplify absent cm_phase_margin_deg 1
} -returnCodes error -match glob -result {ota_cm_amplify: no case netlist *}

# COMMON-MODE LOOP, SAMPLING PHASE
# The reset switch carries no common mode, so each output holds 0.3 + 0.02
# + 0.1 = 0.42 pF, g_sink / (2 pi C) = 75.79 MHz, and with the same sense
# pole fu = 72.23 MHz and the margin 72.44 deg.
test ota-cm-sampling-exact "unity gain, margin and low-frequency gain" -body {
    set values [ota_test::run ota_cm_sampling exact cm_phase_margin_deg 1]
    concat [deck_cases::misread $values {72.4357} margin 0.05] [ota_test::misread cm_unity_gain_mhz {72.2307} 0.05] \
        [ota_test::misread cm_loop_gain_10hz_db {60} 0.01]
} -result {}

# 102 fF on CMFB_OUT moves the sense pole to 112.1 MHz, so fu = 65.45 MHz
# and the margin 59.78 deg.
test ota-cm-sampling-margin-low "59.78 deg lies outside the row" -body {
    set values [ota_test::run ota_cm_sampling margin_low cm_phase_margin_deg 1]
    list [deck_cases::misread $values {59.7845} margin 0.05] [ota_test::misread cm_unity_gain_mhz {65.4472} 0.05] \
        [ota_test::outside ota_cm_phase_margin_sampling $values]
} -result {{} {} 59.7809}

test ota-cm-sampling-exact-inside "the exact stand-in meets the row" -body {
    ota_test::outside ota_cm_phase_margin_sampling [ota_test::run ota_cm_sampling exact cm_phase_margin_deg 1]
} -result {}

test ota-cm-sampling-no-hold "a stand-in whose CMFB_IN moves nothing voids the run" -body {
    ota_test::run ota_cm_sampling no_hold cm_phase_margin_deg 1
} -returnCodes error -match glob -result {ota_cm_sampling: ngspice error on no_hold: *held_point_not_found*}

test ota-cm-sampling-no-fold "a stand-in without the folding nodes fails the run" -body {
    ota_test::run ota_cm_sampling no_fold cm_phase_margin_deg 1
} -returnCodes error -match glob -result {ota_cm_sampling: ngspice * on no_fold: *operating point*}

test ota-cm-sampling-garbled "a resistor line without a value fails the run" -body {
    ota_test::run ota_cm_sampling garbled cm_phase_margin_deg 1
} -returnCodes error -match glob -result {ota_cm_sampling: dropped: *routn*}

test ota-cm-sampling-no-case "a missing case netlist is an error" -body {
    ota_test::run ota_cm_sampling absent cm_phase_margin_deg 1
} -returnCodes error -match glob -result {ota_cm_sampling: no case netlist *}

namespace delete ota_test
cleanupTests
