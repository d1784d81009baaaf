namespace eval sizing {
    variable folder [file dirname [file normalize [info script]]]
    variable boltzmann 1.380649e-23

    # Table 4-1 of the pipeline thesis: resolution, r, B, Q, codes, n max
    # and the quantisation levels in units of Vref. The 3.5-bit row prints
    # its fourth level as 4375, read here as 0.4375.
    variable table_4_1 {
        {1   0 1 1  2  0 {0}}
        {1.5 1 1 2  3  0 {-0.25 0.25}}
        {2   0 2 3  4  1 {-0.5 0 0.5}}
        {2.5 1 2 6  7  2 {-0.625 -0.375 -0.125 0.125 0.375 0.625}}
        {3   0 3 7  8  3 {-0.75 -0.5 -0.25 0 0.25 0.5 0.75}}
        {3.5 1 3 14 15 6 {-0.8125 -0.6875 -0.5625 -0.4375 -0.3125 -0.1875 -0.0625
                          0.0625 0.1875 0.3125 0.4375 0.5625 0.6875 0.8125}}
    }

    # key path, kind
    variable schema {
        {specification residue_error_mv}        positive
        {specification recovery_error_mv}       positive
        {specification residue_time_ns}         positive
        {specification input_noise_uv}          positive
        {specification supply_current_ma}       positive
        {specification comparator_offset_mv}    nonnegative
        {specification comparator_threshold_mv} nonnegative
        {specification hot_temperature_c}       temperature
        {specification reference_v}             positive
        {specification full_scale_vpp}          positive
        {specification common_mode_v}           positive
        {specification clock_mhz}               positive
        {budget gain_mv}                        positive
        {budget settling_mv}                    positive
        {budget ratio_mv}                       positive
        {budget injection_mv}                   nonnegative
        {budget reference_mv}                   nonnegative
        {budget reserve_mv}                     nonnegative
        {kit name}                              name
        {recovery clip_v}                       positive
        {noise sampled_uv}                      positive
        {noise switches_uv}                     nonnegative
        {noise gamma_n}                         positive
        {noise gamma_p}                         positive
        {corner mim_nominal}                    mim
        {corner mim_high}                       mim
        {corner mim_low}                        mim
        {timing nonoverlap_ns}                  nonnegative
        {timing decision_ns}                    nonnegative
        {ramp end_v}                            positive
        {ramp step_mv}                          positive
        {ota input_gm_id}                       positive
        {ota source_gm_id}                      positive
        {ota sink_gm_id}                        positive
        {ota branch_ratio}                      positive
        {ota supply_low_v}                      positive
        {lengths pair}                          positive
        {lengths sink}                          positive
        {lengths source}                        positive
        {lengths cascode}                       positive
        {lengths switch}                        positive
        {matching nmos_avt_mv_um}               positive
        {capacitors bank_units}                 count
        {capacitors unit_step_um}               positive
        {capacitors top_plate_pf}               nonnegative
        {capacitors output_pf}                  nonnegative
        {capacitors comparator_unit_ff}         positive
        {capacitors comparator_load_units}      count
        {input_device length_um}                positive
        {input_device rows}                     rows
        {currents bias_ma}                      nonnegative
        {currents clocks_ma}                    nonnegative
        {currents comparators_ma}               nonnegative
        {currents ibias_ma}                     nonnegative
    }
}

proc sizing::fail {message} {
    return -code error -errorcode {SIZING} "sizing: $message"
}

proc sizing::read_file {file kind} {
    if {![file isfile $file]} {
        fail "no $kind file $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# INPUTS
# The inputs file runs in its own interpreter, so a garbled file can
# neither leave procs behind nor reach the caller's variables.
proc sizing::load_inputs {file} {
    set text [read_file $file inputs]
    set child [interp create -safe]
    try {
        if {[catch {interp eval $child $text} message]} {
            fail "inputs file $file does not run: $message"
        }
        if {![interp eval $child {info exists stage_inputs}]} {
            fail "inputs file $file sets no stage_inputs"
        }
        return [interp eval $child {set stage_inputs}]
    } finally {
        interp delete $child
    }
}

proc sizing::is_number {value} {
    # inf and nan pass string is double
    expr {[string is double -strict $value] && ![string match -nocase *n* $value]}
}

proc sizing::check_number {name value kind} {
    if {![is_number $value]} {
        fail "input '$name' is '$value', not a number"
    }
    switch -- $kind {
        positive {
            if {$value <= 0} { fail "input '$name' is $value, must be above 0" }
        }
        nonnegative {
            if {$value < 0} { fail "input '$name' is $value, must not be below 0" }
        }
        temperature {
            if {$value <= -273.15} { fail "input '$name' is $value, below absolute zero" }
        }
        count {
            if {![string is integer -strict $value] || $value < 1} {
                fail "input '$name' is '$value', not a whole number of at least 1"
            }
        }
    }
}

proc sizing::check_name {name value} {
    if {![regexp {^[A-Za-z0-9_][A-Za-z0-9_.-]*$} $value]} {
        fail "input '$name' is '$value', not a folder name"
    }
}

proc sizing::check_inputs {inputs} {
    variable schema
    if {[catch {dict size $inputs}]} {
        fail "inputs are not a dict"
    }
    set known {}
    foreach {path kind} $schema {
        set name [join $path " "]
        lappend known $name
        if {[catch {dict exists $inputs {*}$path} present] || !$present} {
            fail "input '$name' is missing"
        }
        set value [dict get $inputs {*}$path]
        switch -- $kind {
            mim {
                if {[catch {dict size $value}] || [lsort [dict keys $value]] ne {density offset}} {
                    fail "input '$name' is '$value', not a dict of density and offset"
                }
                check_number "$name density" [dict get $value density] positive
                check_number "$name offset" [dict get $value offset] nonnegative
            }
            rows {
                check_rows $name $value
            }
            name {
                check_name $name $value
            }
            default {
                check_number $name $value $kind
            }
        }
    }

    # unknown keys are typing errors
    dict for {group members} $inputs {
        if {[catch {dict keys $members} keys]} {
            fail "input group '$group' is not a dict"
        }
        foreach key $keys {
            if {"$group $key" ni $known} {
                fail "input '$group $key' is not a known input"
            }
        }
    }
}

proc sizing::check_rows {name rows} {
    if {[catch {llength $rows} count] || $count < 2} {
        fail "input '$name' needs at least two rows"
    }
    set previous {}
    foreach row $rows {
        if {[llength $row] != 3} {
            fail "input '$name' row '$row' is not density, gm/Id and Cgg"
        }
        foreach value $row {
            if {![is_number $value] || $value <= 0} {
                fail "input '$name' row '$row' holds '$value', not a positive number"
            }
        }
        if {$previous ne ""} {
            lassign $previous density gm_id
            if {[lindex $row 0] <= $density || [lindex $row 1] >= $gm_id} {
                fail "input '$name' row '$row' must have a higher density and a lower gm/Id than the row before"
            }
        }
        set previous $row
    }
}

# RSD STAGE
# B resolved bits and r redundant bits (eq. 4-38 to 4-42)
proc sizing::rsd_stage {bits redundancy} {
    set levels_count [expr {2 ** ($bits + $redundancy) - 1 - $redundancy}]
    set n_max [expr {2 ** ($bits + $redundancy - 1) - 1 - $redundancy}]
    set scale [expr {double(2 ** ($bits + $redundancy))}]
    set levels {}
    for {set n 0} {$n <= $n_max} {incr n} {
        set level [expr {(2 * $n + $redundancy) / $scale}]
        lappend levels $level
        if {$level != 0} {
            lappend levels [expr {-$level}]
        }
    }
    set levels [lsort -real $levels]
    return [dict create \
        levels_count $levels_count \
        levels $levels \
        codes [expr {$levels_count + 1}] \
        n_max $n_max \
        gain [expr {2 ** $bits}] \
        offset_max [expr {$redundancy / double(2 ** ($bits + 1))}]]
}

# Every row of Table 4-1, and for the redundant rows the offset limit
# against half the spacing of the table's own levels
proc sizing::check_table {} {
    variable table_4_1
    foreach row $table_4_1 {
        lassign $row resolution redundancy bits levels_count codes n_max levels
        set stage [rsd_stage $bits $redundancy]
        foreach {key expected} [list levels_count $levels_count codes $codes n_max $n_max] {
            if {[dict get $stage $key] != $expected} {
                fail "$resolution-bit stage: $key is [dict get $stage $key], Table 4-1 gives $expected"
            }
        }
        set derived [dict get $stage levels]
        if {[llength $derived] != [llength $levels]} {
            fail "$resolution-bit stage: [llength $derived] levels, Table 4-1 gives [llength $levels]"
        }
        foreach level $derived listed $levels {
            if {abs($level - $listed) > 1e-12} {
                fail "$resolution-bit stage: level $level, Table 4-1 gives $listed"
            }
        }
        if {$redundancy == 1} {
            set spacing [expr {[lindex $levels 1] - [lindex $levels 0]}]
            if {abs([dict get $stage offset_max] - $spacing / 2.0) > 1e-12} {
                fail "$resolution-bit stage: offset limit [dict get $stage offset_max] Vref, half the level spacing of Table 4-1 is [expr {$spacing / 2.0}] Vref"
            }
        }
    }
}

# DEVICES AND CAPACITORS
proc sizing::mim {inputs corner side} {
    set corner [dict get $inputs corner mim_$corner]
    set density [dict get $corner density]
    set offset [dict get $corner offset]
    expr {$density * ($side + $offset) ** 2 * 1e-15}
}

proc sizing::mim_side {inputs capacitance} {
    set corner [dict get $inputs corner mim_nominal]
    expr {sqrt($capacitance * 1e15 / [dict get $corner density]) - [dict get $corner offset]}
}

# KIT MODELS
# The MIM mismatch coefficient is read from the kit's own model files on
# every run, so a new kit release moves the budget without an edit here.
proc sizing::kit_folder {inputs} {
    if {![info exists ::env(PDK_ROOT)] || [string trim $::env(PDK_ROOT)] eq ""} {
        fail "PDK_ROOT is not set, and the MIM mismatch coefficient is read from the kit under it"
    }
    file join $::env(PDK_ROOT) [dict get $inputs kit name] libs.tech combined continuous
}

# lines without comments
proc sizing::read_spice {file} {
    set lines {}
    foreach line [split [read_file $file "kit model"] \n] {
        if {[string index [string trimleft $line] 0] eq "*"} continue
        regsub {;.*$} $line "" line
        lappend lines $line
    }
    return $lines
}

# Relative sigma of one unit is k / sqrt(wc lc mult), with wc and lc the
# drawn sides plus the kit's width offset in um. Returns k.
proc sizing::mim_mismatch {folder} {
    set device sky130_fd_pr__cap_mim_m3_1
    set file [file join $folder models_capacitors.spice]
    set body {}
    set inside 0
    foreach line [read_spice $file] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$device\\s" $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\s*\.ends} $line]} {
            break
        }
        if {$inside} {
            lappend body $line
        }
    }
    if {![llength $body]} {
        fail "kit model file $file has no subcircuit $device"
    }
    if {![regexp {AGAUSS\([^()]*\)\s*\*\s*([A-Za-z_]\w*)\s*/\s*sqrt\(\s*wc\s*\*\s*lc\s*\*\s*mult\s*\)} [join $body \n] -> name]} {
        fail "$device in $file has no mismatch term of the form k / sqrt(wc * lc * mult)"
    }

    set file [file join $folder models_global.spice]
    set values {}
    foreach line [read_spice $file] {
        if {[regexp -nocase "^\\s*(?:\\.param\\s+|\\+\\s*)$name\\s*=(.*)$" $line -> value]} {
            lappend values [string trim $value]
        }
    }
    if {![llength $values]} {
        fail "kit model file $file sets no $name, the mismatch coefficient of $device"
    }
    if {[llength $values] > 1} {
        fail "kit model file $file sets $name [llength $values] times"
    }
    set value [lindex $values 0]
    if {![is_number $value] || $value <= 0} {
        fail "$name in $file is '$value', not a positive number"
    }
    expr {double($value)}
}

# density and Cgg at a gm/Id, linear between the rows of the device run
proc sizing::input_device_at {inputs gm_id} {
    set rows [dict get $inputs input_device rows]
    set first [lindex $rows 0 1]
    set last [lindex $rows end 1]
    if {$gm_id > $first || $gm_id < $last} {
        fail "input 'ota input_gm_id' is $gm_id, outside the device run's $last to $first"
    }
    foreach low [lrange $rows 0 end-1] high [lrange $rows 1 end] {
        lassign $low density_low gm_id_low cgg_low
        lassign $high density_high gm_id_high cgg_high
        if {$gm_id <= $gm_id_low && $gm_id >= $gm_id_high} {
            set weight [expr {($gm_id_low - $gm_id) / ($gm_id_low - $gm_id_high)}]
            return [list \
                [expr {$density_low + $weight * ($density_high - $density_low)}] \
                [expr {$cgg_low + $weight * ($cgg_high - $cgg_low)}]]
        }
    }
}

# SETTLING
# Slewing at 2 I / Ceff until the linear rate takes over at 2 / (f gm/Id),
# then one pole. Returns the error left after the time given.
proc sizing::settling_error {step time tau slew_rate linear_edge} {
    if {$step <= $linear_edge} {
        return [expr {$step * exp(-$time / $tau)}]
    }
    set slewing [expr {($step - $linear_edge) / $slew_rate}]
    if {$slewing >= $time} {
        return [expr {$step - $slew_rate * $time}]
    }
    expr {$linear_edge * exp(-($time - $slewing) / $tau)}
}

# RESIDUE ERROR
# Terms at one input point and decision, each at its worst sign: finite
# gain, settling from a start of the opposite sign, systematic and random
# Cs/Cf error, injection and reference.
proc sizing::residue_terms {model vin decision start} {
    set gain [dict get $model gain]
    set reference [dict get $model reference]
    set residue [expr {abs($gain * $vin - ($gain - 1) * $decision * $reference)}]
    set span [expr {abs($vin - $decision * $reference)}]
    list \
        [expr {$residue / (1 + [dict get $model loop_gain])}] \
        [settling_error [expr {$residue + $start}] {*}[dict get $model settling]] \
        [expr {[dict get $model ratio_allowance] * $span}] \
        [expr {[dict get $model ratio_random] * $span}] \
        [dict get $model fixed]
}

# Largest sum over the points, each {vin start}, for every decision that
# a threshold error of up to the shift allows
proc sizing::worst_point {model points} {
    lassign [dict get $model thresholds] high low
    set shift [dict get $model shift]
    set worst {-1}
    foreach point $points {
        lassign $point vin start
        set decisions {}
        if {$vin >= $high - $shift} { lappend decisions 1 }
        if {$vin <= $high + $shift && $vin >= $low - $shift} { lappend decisions 0 }
        if {$vin <= $low + $shift} { lappend decisions -1 }
        foreach decision $decisions {
            set terms [residue_terms $model $vin $decision $start]
            set error [tcl::mathop::+ {*}$terms]
            if {$error > [lindex $worst 0] + 1e-15} {
                set worst [list $error $vin $decision $terms]
            }
        }
    }
    return $worst
}

# STAGE
proc sizing::size {inputs} {
    variable boltzmann
    check_inputs $inputs
    check_table

    foreach group {specification budget noise timing ramp ota lengths matching capacitors currents} {
        set $group [dict get $inputs $group]
    }
    set reference [dict get $specification reference_v]
    set kelvin [expr {[dict get $specification hot_temperature_c] + 273.15}]
    set kt [expr {$boltzmann * $kelvin}]

    # RSD thresholds and offset tolerance of the 1.5-bit stage
    # The 2-bit row is the pipeline's last flash, which has no redundancy.
    set rsd {}
    foreach {resolution bits redundancy} {1.5 1 1 2 2 0 2.5 2 1 3.5 3 1} {
        dict set rsd $resolution [rsd_stage $bits $redundancy]
    }
    set stage [dict get $rsd 1.5]
    lassign [dict get $stage levels] level_low level_high
    set threshold_high [expr {$level_high * $reference}]
    set threshold_low [expr {$level_low * $reference}]
    set tolerance [expr {[dict get $stage offset_max] * $reference}]
    set gain [dict get $stage gain]
    set input_units [expr {1.0 / $level_high}]
    if {$input_units != round($input_units)} {
        fail "threshold $level_high Vref needs a threshold network of [format %.3f $input_units] units"
    }
    set input_units [expr {round($input_units)}]

    # timing and ramp
    set clock_period [expr {1e-6 / [dict get $specification clock_mhz]}]
    set residue_time [expr {[dict get $specification residue_time_ns] * 1e-9}]
    if {$residue_time > $clock_period / 2 * (1 + 1e-9)} {
        fail "input 'specification residue_time_ns' is [dict get $specification residue_time_ns] ns, longer than half the clock period"
    }
    set time_left [expr {$residue_time - ([dict get $timing nonoverlap_ns] + [dict get $timing decision_ns]) * 1e-9}]
    if {$time_left <= 0} {
        fail "inputs 'timing nonoverlap_ns' and 'timing decision_ns' leave no settling time in [dict get $specification residue_time_ns] ns"
    }
    set ramp_end [dict get $ramp end_v]
    if {$ramp_end < [dict get $specification full_scale_vpp] / 4.0} {
        fail "input 'ramp end_v' is $ramp_end V, inside the full scale"
    }
    set residue_peak [expr {$gain * $ramp_end - ($gain - 1) * $reference}]
    set full_scale_in [expr {[dict get $specification full_scale_vpp] / 2.0}]
    set full_scale_residue [expr {$gain * $full_scale_in - ($gain - 1) * $reference}]
    set clip [dict get $inputs recovery clip_v]
    set common_mode [dict get $specification common_mode_v]

    # Cs and Cf from kT/C at the hot corner
    set sampled [expr {[dict get $noise sampled_uv] * 1e-6}]
    set capacitance_side [expr {2 * $kt / $sampled ** 2}]
    set cs_target [expr {$capacitance_side * ($gain - 1) / $gain}]
    set units [dict get $capacitors bank_units]
    set step [dict get $capacitors unit_step_um]
    set unit_side [expr {ceil([mim_side $inputs [expr {$cs_target / $units}]] / $step - 1e-9) * $step}]
    if {$unit_side < 2.0 || $unit_side > 30.0} {
        fail "unit capacitor side [format %.2f $unit_side] um is outside capacitor_array's 2 to 30 um, change 'capacitors bank_units'"
    }
    set comparator_side [mim_side $inputs [expr {[dict get $capacitors comparator_unit_ff] * 1e-15}]]
    foreach corner {nominal high low} {
        dict set cs $corner [expr {$units * [mim $inputs $corner $unit_side]}]
        dict set cf $corner [expr {[dict get $cs $corner] / ($gain - 1)}]
        dict set cl $corner [expr {[dict get $cs $corner] + [dict get $cf $corner] \
            + [dict get $capacitors comparator_load_units] * [mim $inputs $corner $comparator_side] \
            + [dict get $capacitors output_pf] * 1e-12}]
    }

    # Random Cs/Cf mismatch. Cf holds units / (G - 1) units, so the ratio's
    # sigma is the unit's times sqrt(G / units). The smallest effective side,
    # at the low corner, gives the largest sigma, and the budget takes it.
    set coefficient [mim_mismatch [kit_folder $inputs]]
    foreach corner {nominal high low} {
        set side [expr {$unit_side + [dict get $inputs corner mim_$corner offset]}]
        dict set ratio_sigma $corner [expr {$coefficient / $side * sqrt(double($gain) / $units)}]
    }
    set ratio_random [expr {3 * [tcl::mathfunc::max {*}[dict values $ratio_sigma]]}]

    # input pair
    if {abs([dict get $lengths pair] - [dict get $inputs input_device length_um]) > 1e-9} {
        fail "input 'lengths pair' is [dict get $lengths pair] um, the device run is at [dict get $inputs input_device length_um] um"
    }
    set gm_id [dict get $ota input_gm_id]
    lassign [input_device_at $inputs $gm_id] density cgg

    # Feedback factor, load and current depend on each other through the
    # pair's gate, so the input current is found by iteration.
    set settling [expr {[dict get $budget settling_mv] * 1e-3}]
    set current 100e-6
    set converged 0
    for {set pass 0} {$pass < 100} {incr pass} {
        set width [expr {$current / ($density * 1e-6)}]
        set cp [expr {([dict get $capacitors top_plate_pf] + $cgg * $width * 1e-3) * 1e-12}]
        foreach corner {nominal high low} {
            set sum [expr {[dict get $cs $corner] + [dict get $cf $corner] + $cp}]
            dict set feedback $corner [expr {[dict get $cf $corner] / $sum}]
            dict set load $corner [expr {[dict get $cl $corner] + [dict get $cf $corner] * ([dict get $cs $corner] + $cp) / $sum}]
            dict set start_fraction $corner [expr {([dict get $cs $corner] + [dict get $cf $corner]) / [dict get $load $corner]}]
        }
        set f [dict get $feedback high]

        # The next stage's Cs and Cf still hold our previous residue when
        # its input switches close, and share it with our reset output. The
        # step starts from that fraction of an opposite residue, or of the
        # clip level after an over-range input.
        set fraction [dict get $start_fraction high]
        set ramp_step [expr {$residue_peak * (1 + $fraction)}]
        set recovery_step [expr {$full_scale_residue + $fraction * $clip}]
        set largest_step [expr {max($ramp_step, $recovery_step)}]
        set linear_edge [expr {2.0 / ($f * $gm_id)}]
        set slewed [expr {max($largest_step - $linear_edge, 0.0)}]
        set linear [expr {log(min($largest_step, $linear_edge) / $settling) / ($f * $gm_id)}]
        set next [expr {[dict get $load high] / $time_left * ($slewed / 2.0 + $linear)}]
        if {abs($next - $current) <= 1e-9 * $current} {
            set current $next
            set converged 1
            break
        }
        set current $next
    }
    if {!$converged} {
        fail "input current did not converge in 100 passes"
    }
    set width [expr {$current / ($density * 1e-6)}]
    set cp [expr {([dict get $capacitors top_plate_pf] + $cgg * $width * 1e-3) * 1e-12}]
    set gm [expr {$gm_id * $current}]
    set tau [expr {[dict get $load high] / ($f * $gm)}]
    set slew_rate [expr {2 * $current / [dict get $load high]}]
    set slewing [expr {max($largest_step - $linear_edge, 0.0) / $slew_rate}]

    # branch currents and supply
    set ratio [dict get $ota branch_ratio]
    set tail [expr {2 * $current}]
    set branch [expr {$ratio * $current}]
    set fold [expr {$current + $branch}]
    set ota_current [expr {2 * $fold}]
    set supply [expr {$ota_current * 1e3}]
    foreach key {bias_ma clocks_ma comparators_ma ibias_ma} {
        set supply [expr {$supply + [dict get $currents $key]}]
    }
    if {$supply > [dict get $specification supply_current_ma] * (1 + 1e-9)} {
        fail "supply current [format %.3f $supply] mA is above the [dict get $specification supply_current_ma] mA limit"
    }

    # headroom at the swing ends, two saturated devices on each side
    set swing_high [expr {$common_mode + $residue_peak / 2}]
    set swing_low [expr {$common_mode - $residue_peak / 2}]
    set source_drop [expr {2 * 2.0 / [dict get $ota source_gm_id]}]
    set sink_drop [expr {2 * 2.0 / [dict get $ota sink_gm_id]}]
    if {$source_drop > [dict get $ota supply_low_v] - $swing_high} {
        fail "input 'ota source_gm_id' leaves [format %.3f $source_drop] V for source and cascode, only [format %.3f [expr {[dict get $ota supply_low_v] - $swing_high}]] V above the swing"
    }
    if {$sink_drop > $swing_low} {
        fail "input 'ota sink_gm_id' leaves [format %.3f $sink_drop] V for sink and cascode, only [format %.3f $swing_low] V below the swing"
    }

    # DC gain at the swing ends, at the lowest feedback factor
    set f_low [tcl::mathfunc::min {*}[dict values $feedback]]
    set gain_share [expr {[dict get $budget gain_mv] * 1e-3}]
    set open_loop [expr {($residue_peak / $gain_share - 1) / $f_low}]
    set open_loop_db [expr {20 * log10($open_loop)}]
    set gain_db [expr {int(ceil($open_loop_db - 1e-9))}]
    set open_loop_target [expr {10 ** ($gain_db / 20.0)}]

    # Cs/Cf allowance at the largest |Vin - D Vref| with ideal thresholds
    set ratio_span [expr {max($reference - $threshold_high, $ramp_end - $reference, $threshold_high)}]
    set ratio_error [expr {[dict get $budget ratio_mv] * 1e-3 / $ratio_span}]
    set ratio_allowance [expr {floor($ratio_error * 1e4 + 1e-9) / 1e4}]

    # worst input point of the ramp, after an opposite residue
    set model [dict create \
        gain $gain \
        reference $reference \
        thresholds [list $threshold_high $threshold_low] \
        shift [expr {[dict get $specification comparator_threshold_mv] * 1e-3}] \
        loop_gain [expr {$f_low * $open_loop_target}] \
        settling [list $time_left $tau $slew_rate $linear_edge] \
        ratio_allowance $ratio_allowance \
        ratio_random $ratio_random \
        fixed [expr {([dict get $budget injection_mv] + [dict get $budget reference_mv]) * 1e-3}]]
    set count [expr {int(round(2 * $ramp_end / ([dict get $ramp step_mv] * 1e-3)))}]
    set points {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend points [list [expr {-$ramp_end + 2 * $ramp_end * $index / $count}] [expr {$fraction * $residue_peak}]]
    }
    lassign [worst_point $model $points] worst_error worst_vin worst_decision worst_terms
    set reserve [expr {[dict get $budget reserve_mv] * 1e-3}]
    set limit [expr {[dict get $specification residue_error_mv] * 1e-3}]
    if {$worst_error + $reserve > $limit * (1 + 1e-9)} {
        fail "residue error [format %.3f [expr {$worst_error * 1e3}]] mV at Vin = [format %.3f $worst_vin] V, D = $worst_decision, plus the [dict get $budget reserve_mv] mV reserve is above the [dict get $specification residue_error_mv] mV limit"
    }

    # full-scale sample after an over-range input of the opposite sign
    set points [list \
        [list $full_scale_in [expr {$fraction * $clip}]] \
        [list [expr {-$full_scale_in}] [expr {$fraction * $clip}]]]
    lassign [worst_point $model $points] recovery_error recovery_vin recovery_decision recovery_terms
    set limit [expr {[dict get $specification recovery_error_mv] * 1e-3}]
    if {$recovery_error + $reserve > $limit * (1 + 1e-9)} {
        fail "recovery error [format %.3f [expr {$recovery_error * 1e3}]] mV at Vin = [format %.3f $recovery_vin] V, D = $recovery_decision after the $clip V over-range output, plus the [dict get $budget reserve_mv] mV reserve is above the [dict get $specification recovery_error_mv] mV limit"
    }

    # Input-referred noise at every capacitor corner. The NMOS pair and sinks
    # and the PMOS sources each carry their own channel noise factor, and the
    # excess weighs their gm against the pair's.
    set gamma_n [dict get $noise gamma_n]
    set gamma_p [dict get $noise gamma_p]
    set excess [expr {1 + ($gamma_p * [dict get $ota source_gm_id] * (1 + $ratio) \
        + $gamma_n * [dict get $ota sink_gm_id] * $ratio) / ($gamma_n * $gm_id)}]
    set switches [expr {[dict get $noise switches_uv] * 1e-6}]
    set noise_worst {0}
    foreach corner {nominal high low} {
        set sampled_corner [expr {sqrt(2 * $kt / ([dict get $cs $corner] + [dict get $cf $corner]))}]
        set amplifier [expr {sqrt(2 * $kt * $gamma_n * $excess \
            / ([dict get $feedback $corner] * [dict get $load $corner] * $gain ** 2))}]
        set total [expr {sqrt($sampled_corner ** 2 + $amplifier ** 2 + $switches ** 2)}]
        dict set noise_terms $corner [list $sampled_corner $amplifier $switches $total]
        if {$total > [lindex $noise_worst 0]} {
            set noise_worst [list $total $corner]
        }
    }
    if {[lindex $noise_worst 0] > [dict get $specification input_noise_uv] * 1e-6 * (1 + 1e-9)} {
        fail "input noise [format %.1f [expr {[lindex $noise_worst 0] * 1e6}]] uV at [lindex $noise_worst 1] capacitance is above the [dict get $specification input_noise_uv] uV limit"
    }

    # OTA offset, 3 sigma, moves the residue and uses up RSD range
    set device_sigma [expr {[dict get $matching nmos_avt_mv_um] * 1e-3 / sqrt($width * [dict get $lengths pair])}]
    set offset_input [expr {3 * sqrt(2) * $device_sigma}]
    set offset_output [expr {$offset_input / [dict get $feedback nominal]}]
    set comparator_offset [expr {[dict get $specification comparator_offset_mv] * 1e-3}]
    if {$comparator_offset >= $tolerance} {
        fail "comparator offset limit [dict get $specification comparator_offset_mv] mV is not inside the RSD tolerance [format %.1f [expr {$tolerance * 1e3}]] mV"
    }
    set tolerance_left [expr {$tolerance - $offset_output / 2}]
    if {$comparator_offset >= $tolerance_left} {
        fail "comparator offset limit [dict get $specification comparator_offset_mv] mV is not inside the [format %.1f [expr {$tolerance_left * 1e3}]] mV of RSD tolerance left by the OTA offset"
    }

    # RESULTS
    set result {}
    dict set result rsd $rsd
    dict set result reference_v $reference
    dict set result threshold_high_v $threshold_high
    dict set result threshold_low_v $threshold_low
    dict set result offset_tolerance_v $tolerance
    dict set result offset_tolerance_left_v $tolerance_left
    dict set result comparator_input_units $input_units
    dict set result comparator_reference_units 1
    dict set result stage_gain $gain
    dict set result residue_peak_v $residue_peak
    dict set result unit_side_um $unit_side
    dict set result bank_units $units
    dict set result capacitance_side_target_pf [expr {$capacitance_side * 1e12}]
    foreach corner {nominal high low} {
        dict set result cs_pf $corner [expr {[dict get $cs $corner] * 1e12}]
        dict set result cf_pf $corner [expr {[dict get $cf $corner] * 1e12}]
        dict set result load_pf $corner [expr {[dict get $cl $corner] * 1e12}]
        dict set result feedback_factor $corner [dict get $feedback $corner]
        dict set result effective_load_pf $corner [expr {[dict get $load $corner] * 1e12}]
    }
    dict set result cp_pf [expr {$cp * 1e12}]
    dict set result pair_density_ua_um $density
    dict set result pair_cgg_ff_um $cgg
    dict set result pair_width_um $width
    dict set result pair_width_drawn_um [expr {int(ceil($width - 1e-9))}]
    dict set result lengths_um $lengths
    dict set result time_left_ns [expr {$time_left * 1e9}]
    dict set result start_fraction $start_fraction
    dict set result ramp_step_v $ramp_step
    dict set result recovery_step_v $recovery_step
    dict set result slewing_ns [expr {$slewing * 1e9}]
    dict set result linear_ns [expr {($time_left - $slewing) * 1e9}]
    dict set result linear_edge_v $linear_edge
    dict set result slew_rate_v_us [expr {$slew_rate * 1e-6}]
    dict set result tau_ns [expr {$tau * 1e9}]
    dict set result gm_ms [expr {$gm * 1e3}]
    dict set result input_current_ua [expr {$current * 1e6}]
    dict set result tail_current_ua [expr {$tail * 1e6}]
    dict set result fold_current_ua [expr {$fold * 1e6}]
    dict set result branch_current_ua [expr {$branch * 1e6}]
    dict set result ota_current_ma [expr {$ota_current * 1e3}]
    dict set result supply_current_ma $supply
    dict set result source_drop_v $source_drop
    dict set result sink_drop_v $sink_drop
    dict set result open_loop_db $open_loop_db
    dict set result gain_swing_end_db $gain_db
    dict set result ratio_span_v $ratio_span
    dict set result ratio_error_pct [expr {$ratio_error * 100}]
    dict set result ratio_allowance_pct [expr {$ratio_allowance * 100}]
    dict set result mim_mismatch_coefficient $coefficient
    dict set result ratio_sigma_pct [dict map {corner sigma} $ratio_sigma {expr {$sigma * 100}}]
    dict set result ratio_random_pct [expr {$ratio_random * 100}]
    dict set result worst_error_mv [expr {$worst_error * 1e3}]
    dict set result worst_vin_v $worst_vin
    dict set result worst_decision $worst_decision
    dict set result worst_terms_mv [lmap term $worst_terms {expr {$term * 1e3}}]
    dict set result residue_total_mv [expr {($worst_error + $reserve) * 1e3}]
    dict set result recovery_clip_v $clip
    dict set result recovery_error_mv [expr {$recovery_error * 1e3}]
    dict set result recovery_vin_v $recovery_vin
    dict set result recovery_decision $recovery_decision
    dict set result recovery_terms_mv [lmap term $recovery_terms {expr {$term * 1e3}}]
    dict set result recovery_total_mv [expr {($recovery_error + $reserve) * 1e3}]
    dict set result noise_excess $excess
    dict set result noise_uv [dict map {corner terms} $noise_terms {lmap term $terms {expr {$term * 1e6}}}]
    dict set result ota_offset_input_mv [expr {$offset_input * 1e3}]
    dict set result ota_offset_output_mv [expr {$offset_output * 1e3}]
    return $result
}

# OUTPUT FILES
proc sizing::number {value} {
    format %.6g $value
}

proc sizing::render {result} {
    set header "Generated by sizing/size_stage.tcl from sizing/inputs.tcl. Do not edit by hand, run tclsh sizing/size_stage.tcl."
    set params [list \
        vref            [dict get $result reference_v]              "differential reference (V)" \
        threshold_high  [dict get $result threshold_high_v]         "upper comparator threshold (V)" \
        threshold_low   [dict get $result threshold_low_v]          "lower comparator threshold (V)" \
        offset_tolerance [dict get $result offset_tolerance_v]      "RSD offset tolerance (V)" \
        c_sample        [expr {[dict get $result cs_pf nominal] * 1e-12}] "Cs per side (F)" \
        c_feedback      [expr {[dict get $result cf_pf nominal] * 1e-12}] "Cf per side (F)" \
        c_unit_side     [dict get $result unit_side_um]             "unit capacitor side (um)" \
        c_load          [expr {[dict get $result load_pf nominal] * 1e-12}] "load per output (F)" \
        pair_w          [dict get $result pair_width_drawn_um]      "input device width (um)" \
        pair_l          [dict get $result lengths_um pair]          "input device length (um)" \
        i_input         [expr {[dict get $result input_current_ua] * 1e-6}] "input device current (A)" \
        i_tail          [expr {[dict get $result tail_current_ua] * 1e-6}] "tail current (A)" \
        i_fold          [expr {[dict get $result fold_current_ua] * 1e-6}] "folding source current (A)" \
        i_branch        [expr {[dict get $result branch_current_ua] * 1e-6}] "output branch current (A)" \
        gain_swing_end  [dict get $result gain_swing_end_db]        "DC gain at the swing ends (dB)" \
        ratio_allowance [expr {[dict get $result ratio_allowance_pct] / 100}] "systematic Cs/Cf error allowance (fraction)" \
        ratio_random    [expr {[dict get $result ratio_random_pct] / 100}] "random Cs/Cf error, 3 sigma (fraction)" \
        start_fraction  [dict get $result start_fraction high]      "start of P2 over the previous residue, high capacitance" \
    ]
    set lines [list "* $header"]
    foreach {name value about} $params {
        lappend lines [format ".param %-16s = %-12s $ %s" $name [number $value] $about]
    }
    set param_text [join $lines \n]\n

    set lines [list "# $header" "set stage_sizing \{"]
    foreach key [lsort [dict keys $result]] {
        set value [dict get $result $key]
        switch -- $key {
            rsd {
                lappend lines "    rsd \{"
                dict for {resolution stage} $value {
                    set stage [dict map {name item} $stage {
                        if {$name eq "levels"} { lmap level $item {number $level} } else { number $item }
                    }]
                    lappend lines "        $resolution \{$stage\}"
                }
                lappend lines "    \}"
            }
            cs_pf - cf_pf - load_pf - feedback_factor - effective_load_pf - lengths_um - ratio_sigma_pct - start_fraction {
                lappend lines "    $key \{[dict map {name item} $value {number $item}]\}"
            }
            noise_uv {
                lappend lines "    $key \{[dict map {name item} $value {lmap term $item {number $term}}]\}"
            }
            worst_terms_mv - recovery_terms_mv {
                lappend lines "    $key \{[lmap term $value {number $term}]\}"
            }
            default {
                lappend lines "    $key [number $value]"
            }
        }
    }
    lappend lines "\}"
    set tcl_text [join $lines \n]\n
    return [list $param_text $tcl_text]
}

proc sizing::write {result folder} {
    file mkdir $folder
    lassign [render $result] param_text tcl_text
    foreach {name text} [list stage.param $param_text stage.tcl $tcl_text] {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }
}

proc sizing::main {arguments} {
    variable folder
    if {[llength $arguments] > 1} {
        fail "usage: tclsh sizing/size_stage.tcl ?output_folder?"
    }
    set output [expr {[llength $arguments] ? [lindex $arguments 0] : $folder}]
    set result [size [load_inputs [file join $folder inputs.tcl]]]
    write $result $output
    puts "sizing: wrote [file join $output stage.param] and [file join $output stage.tcl]"
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {sizing::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
