package require tcltest
namespace import -force ::tcltest::*

namespace eval sizing_test {
    variable root $::env(KIESEL_ROOT)
    variable cases [file join $root tests cases]
    variable scratch [file join [temporaryDirectory] sizing]
    file delete -force $scratch
    file mkdir $scratch
}
source [file join $sizing_test::root sizing size_stage.tcl]

namespace eval sizing_test {
    variable inputs [sizing::load_inputs [file join $root sizing inputs.tcl]]
    variable result [sizing::size $inputs]
}

# HELPERS
proc sizing_test::sized {args} {
    variable inputs
    set changed $inputs
    foreach {path value} $args {
        dict set changed {*}$path $value
    }
    return [sizing::size $changed]
}

# the error message of a run that must fail, or a note that it passed
proc sizing_test::refused {args} {
    if {[catch {sized {*}$args} message]} {
        return $message
    }
    return "no error"
}

proc sizing_test::without {path} {
    variable inputs
    set changed $inputs
    dict unset changed {*}$path
    if {[catch {sizing::size $changed} message]} {
        return $message
    }
    return "no error"
}

# empty when value is within the relative tolerance of the hand value
proc sizing_test::near {name value expected {relative 1e-3}} {
    if {abs($value - $expected) > $relative * abs($expected)} {
        return "$name is $value, hand calculation gives $expected"
    }
    return ""
}

proc sizing_test::read_text {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

proc sizing_test::write_text {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

# KIT ROOTS
# kit_with writes a scratch copy of the kit's two model files with another
# MIM mismatch coefficient. sized_under runs with PDK_ROOT at a given root,
# or without PDK_ROOT for an empty one, and returns the result or the error.
proc sizing_test::kit_with {coefficient} {
    variable scratch
    set source [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    set root [file join $scratch kit_$coefficient]
    set folder [file join $root sky130A libs.tech combined continuous]
    file mkdir $folder
    file copy -force [file join $source models_capacitors.spice] $folder
    set text [read_text [file join $source models_global.spice]]
    if {![regsub -line {^(\+\s*sw_mm_cmim\s*=\s*)\S+} $text "\\1$coefficient" text]} {
        error "kit: no sw_mm_cmim line in [file join $source models_global.spice]"
    }
    write_text [file join $folder models_global.spice] $text
    return $root
}

proc sizing_test::sized_under {root args} {
    set saved [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    if {$root eq ""} {
        unset -nocomplain ::env(PDK_ROOT)
    } else {
        set ::env(PDK_ROOT) $root
    }
    try {
        catch {sized {*}$args} outcome
        return $outcome
    } finally {
        if {$saved eq ""} {
            unset -nocomplain ::env(PDK_ROOT)
        } else {
            set ::env(PDK_ROOT) $saved
        }
    }
}

# MISMATCH DECK
# Runs sizing/mim_mismatch.sp, or a scratch copy with the changes given,
# and returns the exit status, its figures and its own error lines
proc sizing_test::run_deck {name {changes {}}} {
    variable root
    variable scratch
    set deck [file join $root sizing mim_mismatch.sp]
    if {[llength $changes]} {
        set text [read_text $deck]
        lappend changes ".include stage.param" ".include [file join $root sizing stage.param]"
        foreach {from to} $changes {
            if {[string first $from $text] < 0} {
                error "deck: no '$from' to change"
            }
            set text [string map [list $from $to] $text]
        }
        set deck [file join $scratch $name.sp]
        write_text $deck $text
    }
    set ::env(OMP_NUM_THREADS) 1
    set failed [catch {exec timeout 60 ngspice -b $deck 2>@1} output]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^([a-z_]+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    list $failed $figures [lsearch -all -inline [split $output \n] {mim_mismatch:*}]
}

# Runs sizing/device_noise.sp, or a scratch copy with the changes given,
# and returns the exit status, its rows (device, gm/Id, gamma) and its own
# error lines
proc sizing_test::run_noise_deck {name {changes {}}} {
    variable root
    variable scratch
    set deck [file join $root sizing device_noise.sp]
    if {[llength $changes]} {
        set text [read_text $deck]
        foreach {from to} $changes {
            if {[string first $from $text] < 0} {
                error "deck: no '$from' to change"
            }
            set text [string map [list $from $to] $text]
        }
        set deck [file join $scratch $name.sp]
        write_text $deck $text
    }
    set ::env(OMP_NUM_THREADS) 1
    set failed [catch {exec timeout 60 ngspice -b $deck 2>@1} output]
    set rows {}
    foreach line [split $output \n] {
        if {[regexp {^(pair|sink|source) \S+ uA/um gm/Id (\S+) gamma (\S+)$} $line -> device gm_id gamma]} {
            lappend rows [list $device $gm_id $gamma]
        }
    }
    list $failed $rows [lsearch -all -inline [split $output \n] {device_noise:*}]
}

# gamma of a device at a gm/Id, linear between the two rows around it
proc sizing_test::gamma_at {rows device gm_id} {
    set points [lsort -real -index 0 [lmap row $rows {
        if {[lindex $row 0] ne $device} continue
        lrange $row 1 2
    }]]
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        lassign $low x0 y0
        lassign $high x1 y1
        if {$gm_id >= $x0 && $gm_id <= $x1} {
            return [expr {$y0 + ($y1 - $y0) * ($gm_id - $x0) / ($x1 - $x0)}]
        }
    }
    error "no $device rows around gm/Id $gm_id"
}

# LIMITS READER
# Reads the few TOML forms that the locked limits use: [[table]] headers,
# and key = value with a quoted string, a number or a boolean. Any other
# line is an error, never skipped.
proc sizing_test::read_limits {file} {
    if {![file isfile $file]} {
        error "limits: no file $file"
    }
    set limits {}
    set table ""
    set number 0
    foreach line [split [read_text $file] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^\[\[([a-z_]+)\]\]$} $line -> name]} {
            dict lappend limits $name {}
            set table $name
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*(#.*)?$} $line -> key value]} {
            error "limits: $file line $number: cannot read '$line'"
        }
        if {[regexp {^"([^"\\]*)"$} $value -> text]} {
            set value $text
        } elseif {[regexp {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value]} {
        } elseif {$value in {true false}} {
        } else {
            error "limits: $file line $number: cannot read the value of '$key' in '$line'"
        }
        if {$table eq ""} {
            if {[dict exists $limits $key]} {
                error "limits: $file line $number: '$key' given twice"
            }
            dict set limits $key $value
            continue
        }
        set rows [dict get $limits $table]
        set row [lindex $rows end]
        if {[dict exists $row $key]} {
            error "limits: $file line $number: '$key' given twice in one \[\[$table\]\]"
        }
        dict set row $key $value
        lset rows end $row
        dict set limits $table $rows
    }
    return $limits
}

proc sizing_test::spec_row {limits name} {
    if {[dict exists $limits spec]} {
        foreach row [dict get $limits spec] {
            if {[dict exists $row name] && [dict get $row name] eq $name} {
                return $row
            }
        }
    }
    error "limits: no \[\[spec\]\] row '$name'"
}

proc sizing_test::spec_value {limits name key} {
    set row [spec_row $limits $name]
    if {![dict exists $row $key]} {
        error "limits: \[\[spec\]\] row '$name' has no '$key'"
    }
    return [dict get $row $key]
}

# Specification inputs against the locked rows, as a list of mismatches
proc sizing_test::limit_mismatches {limits specification} {
    set pairs {
        residue_error_mv        residue_error             max mV
        recovery_error_mv       overload_recovery         max mV
        input_noise_uv          input_noise               max uV
        supply_current_ma       supply_current            max mA
        comparator_offset_mv    comparator_offset_high    max mV
        comparator_offset_mv    comparator_offset_low     max mV
        comparator_threshold_mv comparator_threshold_high max mV
        comparator_threshold_mv comparator_threshold_low  max mV
    }
    set mismatches {}
    foreach {input row key unit} $pairs {
        set locked [spec_value $limits $row $key]
        if {[spec_value $limits $row unit] ne $unit} {
            lappend mismatches "$row unit is [spec_value $limits $row unit], not $unit"
        }
        if {$locked != [dict get $specification $input]} {
            lappend mismatches "$input is [dict get $specification $input], $row $key is $locked"
        }
    }
    foreach row {comparator_threshold_high comparator_threshold_low} {
        if {[spec_value $limits $row min] != -[dict get $specification comparator_threshold_mv]} {
            lappend mismatches "$row min is [spec_value $limits $row min]"
        }
    }
    if {![regexp {([0-9.]+) ns after the clock edge} [spec_value $limits residue_error about] -> time]} {
        error "limits: residue_error gives no read time"
    }
    if {$time != [dict get $specification residue_time_ns]} {
        lappend mismatches "residue_time_ns is [dict get $specification residue_time_ns], residue_error reads at $time ns"
    }
    if {![dict exists $limits corner]} {
        error "limits: no \[\[corner\]\] rows"
    }
    set hottest [tcl::mathfunc::max {*}[lmap corner [dict get $limits corner] {dict get $corner temp}]]
    if {$hottest != [dict get $specification hot_temperature_c]} {
        lappend mismatches "hot_temperature_c is [dict get $specification hot_temperature_c], the hottest corner is $hottest C"
    }
    return $mismatches
}

# GENERATED FILE READERS
proc sizing_test::read_params {file} {
    if {![file isfile $file]} {
        error "params: no file $file"
    }
    set params {}
    set number 0
    foreach line [split [read_text $file] \n] {
        incr number
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {![regexp {^\.param\s+([a-z_]+)\s*=\s*(\S+)\s*(\$.*)?$} $line -> name value] ||
            ![sizing::is_number $value]} {
            error "params: $file line $number: cannot read '$line'"
        }
        dict set params $name $value
    }
    return $params
}

proc sizing_test::read_sizing {file} {
    if {![file isfile $file]} {
        error "sizing dict: no file $file"
    }
    set child [interp create -safe]
    try {
        interp eval $child [read_text $file]
        return [interp eval $child {set stage_sizing}]
    } finally {
        interp delete $child
    }
}

# Thresholds and tolerance of the 1.5-bit stage from eq. 4-39 and 4-42,
# written out apart from the script's own procs
proc sizing_test::recomputed {reference} {
    set bits 1
    set redundancy 1
    set level [expr {(2 * 0 + $redundancy) / double(2 ** ($bits + $redundancy))}]
    return [list \
        threshold_high [expr {$level * $reference}] \
        threshold_low [expr {-$level * $reference}] \
        offset_tolerance [expr {$reference / double(2 ** ($bits + 1))}]]
}

proc sizing_test::threshold_mismatches {params reference} {
    set mismatches {}
    dict for {name value} [recomputed $reference] {
        if {![dict exists $params $name]} {
            lappend mismatches "$name missing"
        } elseif {abs([dict get $params $name] - $value) > 1e-12} {
            lappend mismatches "$name is [dict get $params $name], recomputed $value"
        }
    }
    return $mismatches
}

# A locked offset in mV must lie strictly inside the tolerance in V
proc sizing_test::offset_outside {limits tolerance} {
    set outside {}
    foreach row {comparator_offset_high comparator_offset_low comparator_threshold_high comparator_threshold_low} {
        foreach key {min max} {
            if {![dict exists [spec_row $limits $row] $key]} continue
            set value [spec_value $limits $row $key]
            if {abs($value) * 1e-3 >= $tolerance} {
                lappend outside "$row $key $value mV"
            }
        }
    }
    return $outside
}

# Files that set a threshold or the tolerance themselves
proc sizing_test::own_thresholds {files} {
    set found {}
    foreach file $files {
        set text [read_text $file]
        if {![regexp {threshold_high|threshold_low|offset_tolerance} $text]} continue
        if {[regexp -line {^\s*\.param\s+(threshold_high|threshold_low|offset_tolerance)\s*=} $text] ||
            [regexp {(threshold_high|threshold_low|offset_tolerance)\s*=\s*-?[0-9.]} $text] ||
            [regexp {set\s+(threshold_high|threshold_low|offset_tolerance)\s+-?[0-9.]} $text] ||
            ![regexp {stage\.param|stage\.tcl} $text]} {
            lappend found [file tail $file]
        }
    }
    return $found
}

# LOCKED LIMITS
test sizing-limits-read "the reader takes every line of the locked limits" -body {
    set limits [sizing_test::read_limits [file join $sizing_test::root signoff mdac.limits.toml]]
    list [dict get $limits kind] [llength [dict get $limits corner]] [expr {[llength [dict get $limits spec]] >= 12}]
} -result {analog 5 1}

test sizing-limits-equal "specification inputs equal the locked rows" -body {
    set limits [sizing_test::read_limits [file join $sizing_test::root signoff mdac.limits.toml]]
    sizing_test::limit_mismatches $limits [dict get $sizing_test::inputs specification]
} -result {}

test sizing-limits-differ "a residue limit of 2.1 mV is reported" -body {
    set limits [sizing_test::read_limits [file join $sizing_test::root signoff mdac.limits.toml]]
    set specification [dict get $sizing_test::inputs specification]
    dict set specification residue_error_mv 2.1
    sizing_test::limit_mismatches $limits $specification
} -result {{residue_error_mv is 2.1, residue_error max is 2.0}}

test sizing-limits-garbled "an unreadable value stops the reader" -body {
    sizing_test::read_limits [file join $sizing_test::cases sizing_garbled_limits.toml]
} -returnCodes error -match glob -result {*line 13: cannot read the value of 'max'*}

test sizing-limits-no-row "a missing residue row stops the comparison" -body {
    set limits [sizing_test::read_limits [file join $sizing_test::cases sizing_no_residue.toml]]
    sizing_test::limit_mismatches $limits [dict get $sizing_test::inputs specification]
} -returnCodes error -result {limits: no [[spec]] row 'residue_error'}

test sizing-limits-no-file "a missing limits file stops the reader" -body {
    sizing_test::read_limits [file join $sizing_test::cases sizing_absent.toml]
} -returnCodes error -match glob -result {limits: no file *}

# GENERATED FILES
test sizing-committed "the committed outputs equal a fresh run" -body {
    set folder [file join $sizing_test::scratch fresh]
    sizing::write $sizing_test::result $folder
    set differ {}
    foreach name {stage.param stage.tcl} {
        if {[sizing_test::read_text [file join $folder $name]] ne
            [sizing_test::read_text [file join $sizing_test::root sizing $name]]} {
            lappend differ $name
        }
    }
    set differ
} -result {}

test sizing-build-copy "make sizing wrote the same files as the committed ones" -body {
    set differ {}
    foreach name {stage.param stage.tcl} {
        set built [file join $sizing_test::root build sizing $name]
        if {![file isfile $built]} {
            error "no $built, run make sizing"
        }
        if {[sizing_test::read_text $built] ne [sizing_test::read_text [file join $sizing_test::root sizing $name]]} {
            lappend differ $name
        }
    }
    set differ
} -result {}

test sizing-generator-line "each output begins with a line that names its generator" -body {
    lmap name {stage.param stage.tcl} {
        set first [lindex [split [sizing_test::read_text [file join $sizing_test::root sizing $name]] \n] 0]
        expr {[string match {[*#] Generated by sizing/size_stage.tcl *Do not edit by hand*} $first]}
    }
} -result {1 1}

test sizing-command-line "tclsh runs the script into a given folder" -body {
    set folder [file join $sizing_test::scratch command]
    exec tclsh [file join $sizing_test::root sizing size_stage.tcl] $folder
    string equal [sizing_test::read_text [file join $folder stage.param]] \
        [sizing_test::read_text [file join $sizing_test::root sizing stage.param]]
} -result 1

test sizing-command-line-usage "tclsh with two folders exits with an error" -body {
    catch {exec tclsh [file join $sizing_test::root sizing size_stage.tcl] a b} message
    set message
} -match glob -result {*usage: tclsh sizing/size_stage.tcl*}

# THRESHOLDS AND TOLERANCE
test sizing-thresholds-param "stage.param holds the recomputed thresholds and tolerance" -body {
    set params [sizing_test::read_params [file join $sizing_test::root sizing stage.param]]
    sizing_test::threshold_mismatches $params [dict get $params vref]
} -result {}

test sizing-thresholds-tcl "stage.tcl holds the recomputed thresholds and tolerance" -body {
    set sizing [sizing_test::read_sizing [file join $sizing_test::root sizing stage.tcl]]
    set params [dict create \
        threshold_high [dict get $sizing threshold_high_v] \
        threshold_low [dict get $sizing threshold_low_v] \
        offset_tolerance [dict get $sizing offset_tolerance_v]]
    sizing_test::threshold_mismatches $params [dict get $sizing reference_v]
} -result {}

test sizing-thresholds-moved "a threshold moved by 10 mV is reported" -body {
    set params [sizing_test::read_params [file join $sizing_test::cases sizing_threshold_moved.param]]
    sizing_test::threshold_mismatches $params 1.0
} -result {{threshold_high is 0.26, recomputed 0.25}}

test sizing-thresholds-garbled "a parameter without a value stops the reader" -body {
    sizing_test::read_params [file join $sizing_test::cases sizing_garbled.param]
} -returnCodes error -match glob -result {*line 3: cannot read*}

test sizing-offset-inside "every locked comparator offset and threshold row lies inside the tolerance" -body {
    set limits [sizing_test::read_limits [file join $sizing_test::root signoff mdac.limits.toml]]
    set params [sizing_test::read_params [file join $sizing_test::root sizing stage.param]]
    sizing_test::offset_outside $limits [dict get $params offset_tolerance]
} -result {}

test sizing-offset-outside "a tolerance of 50 mV does not hold the 50 mV rows" -body {
    set limits [sizing_test::read_limits [file join $sizing_test::root signoff mdac.limits.toml]]
    llength [sizing_test::offset_outside $limits 0.05]
} -result 6

test sizing-threshold-users "benches and checks take thresholds only from the generated file" -body {
    set files {}
    foreach folder {benches checks analysis schematics cells views} {
        lappend files {*}[glob -nocomplain -type f [file join $sizing_test::root $folder *]]
    }
    sizing_test::own_thresholds $files
} -result {}

test sizing-threshold-users-literal "a deck with its own threshold is found" -body {
    sizing_test::own_thresholds [list [file join $sizing_test::cases sizing_threshold_literal.sp]]
} -result {sizing_threshold_literal.sp}

# RSD AGAINST TABLE 4-1
test sizing-rsd-1.5 "1.5-bit stage" -body {
    dict get $sizing_test::result rsd 1.5
} -result {levels_count 2 levels {-0.25 0.25} codes 3 n_max 0 gain 2 offset_max 0.25}

test sizing-rsd-2.5 "2.5-bit stage" -body {
    dict get $sizing_test::result rsd 2.5
} -result {levels_count 6 levels {-0.625 -0.375 -0.125 0.125 0.375 0.625} codes 7 n_max 2 gain 4 offset_max 0.125}

test sizing-rsd-3.5 "3.5-bit stage" -body {
    set stage [dict get $sizing_test::result rsd 3.5]
    list [dict get $stage levels_count] [dict get $stage codes] [dict get $stage n_max] \
        [lindex [dict get $stage levels] end] [lindex [dict get $stage levels] 10] [dict get $stage offset_max]
} -result {14 15 6 0.8125 0.4375 0.0625}

test sizing-rsd-plain-rows "the rows without redundancy follow the same equations" -body {
    lmap bits {1 2 3} {
        set stage [sizing::rsd_stage $bits 0]
        list [dict get $stage levels_count] [dict get $stage codes] [dict get $stage n_max] [dict get $stage levels]
    }
} -result {{1 2 0 0.0} {3 4 1 {-0.5 0.0 0.5}} {7 8 3 {-0.75 -0.5 -0.25 0.0 0.25 0.5 0.75}}}

test sizing-rsd-table-wrong "a Table 4-1 row with one level too many stops the script" -setup {
    set saved $sizing::table_4_1
    lset sizing::table_4_1 3 3 7
} -body {
    sizing::check_table
} -cleanup {
    set sizing::table_4_1 $saved
} -returnCodes error -result {sizing: 2.5-bit stage: levels_count is 6, Table 4-1 gives 7}

test sizing-comparator-network "the threshold network has four input units to one reference unit" -body {
    list [dict get $sizing_test::result comparator_input_units] [dict get $sizing_test::result comparator_reference_units]
} -result {4 1}

# HAND CALCULATIONS
# Each figure against its own formula at the committed inputs, with the
# figures it needs taken from the tests before it.
test sizing-hand-capacitors "Cs + Cf from kT/C at 125 C, unit side and corners" -body {
    set result $sizing_test::result
    set kt [expr {1.380649e-23 * 398.15}]
    set side [expr {ceil((sqrt(2 * $kt / 75e-6 ** 2 / 16 * 1e15 / 2.0) - 0.15) / 0.05) * 0.05}]
    list \
        [sizing_test::near target [dict get $result capacitance_side_target_pf] [expr {2 * $kt / 75e-6 ** 2 * 1e12}]] \
        [sizing_test::near side [dict get $result unit_side_um] $side 1e-9] \
        [sizing_test::near cs [dict get $result cs_pf nominal] [expr {8 * 2.0 * 7.85 ** 2 / 1000}]] \
        [sizing_test::near cs_high [dict get $result cs_pf high] [expr {8 * 2.23 * 7.945 ** 2 / 1000}]] \
        [sizing_test::near cf [dict get $result cf_pf low] [expr {8 * 1.78 * 7.755 ** 2 / 1000}]]
} -result {{} {} {} {} {}}

test sizing-hand-load "load of the next stage and its comparators, high capacitance" -body {
    set result $sizing_test::result
    set comparator [expr {2.23 * (sqrt(30 / 2.0) - 0.15 + 0.245) ** 2 / 1000}]
    sizing_test::near load [dict get $result load_pf high] \
        [expr {2 * [dict get $result cs_pf high] + 8 * $comparator + 0.15}]
} -result {}

test sizing-hand-feedback "Cp from the pair's gate, f and Ceff at high capacitance" -body {
    set result $sizing_test::result
    set cs [dict get $result cs_pf high]
    set cp [expr {0.03 + [dict get $result pair_cgg_ff_um] * [dict get $result pair_width_um] / 1000}]
    list \
        [sizing_test::near cp [dict get $result cp_pf] $cp] \
        [sizing_test::near f [dict get $result feedback_factor high] [expr {$cs / (2 * $cs + $cp)}]] \
        [sizing_test::near ceff [dict get $result effective_load_pf high] \
            [expr {[dict get $result load_pf high] + $cs * ($cs + $cp) / (2 * $cs + $cp)}]]
} -result {{} {} {}}

test sizing-hand-pair "density and Cgg at gm/Id 10 from the device run" -body {
    set result $sizing_test::result
    set weight [expr {(10.643 - 10) / (10.643 - 9.994)}]
    list \
        [sizing_test::near density [dict get $result pair_density_ua_um] [expr {1.0 + $weight * 0.2}]] \
        [sizing_test::near width [dict get $result pair_width_um] \
            [expr {[dict get $result input_current_ua] / [dict get $result pair_density_ua_um]}]]
} -result {{} {}}

# Charge sharing between the next stage's Cs + Cf, which hold the previous
# residue, and our own reset output: the comparators' units, the OTA's
# drains and Cf in series with Cs + Cp
test sizing-hand-fraction "start fraction from charge sharing with the next stage" -body {
    set result $sizing_test::result
    set comparator [expr {2.23 * (sqrt(30 / 2.0) - 0.15 + 0.245) ** 2 / 1000}]
    set cs [dict get $result cs_pf high]
    set cp [dict get $result cp_pf]
    set next [expr {2 * $cs}]
    set own [expr {8 * $comparator + 0.15 + $cs * ($cs + $cp) / (2 * $cs + $cp)}]
    list \
        [sizing_test::near fraction [dict get $result start_fraction high] [expr {$next / ($next + $own)}]] \
        [sizing_test::near ramp_step [dict get $result ramp_step_v] [expr {1.1 * (1 + $next / ($next + $own))}]] \
        [sizing_test::near recovery_step [dict get $result recovery_step_v] [expr {1.0 + 2.0 * $next / ($next + $own)}]]
} -result {{} {} {}}

test sizing-hand-current "input current from the recovery step in 45.5 ns" -body {
    set result $sizing_test::result
    set f [dict get $result feedback_factor high]
    set ceff [expr {[dict get $result effective_load_pf high] * 1e-12}]
    set step [expr {1.0 + 2.0 * [dict get $result start_fraction high]}]
    set edge [expr {2 / ($f * 10)}]
    set current [expr {$ceff / 45.5e-9 * (($step - $edge) / 2 + log($edge / 0.3e-3) / ($f * 10))}]
    list \
        [sizing_test::near current [dict get $result input_current_ua] [expr {$current * 1e6}]] \
        [sizing_test::near tau [dict get $result tau_ns] [expr {$ceff / ($f * 10 * $current) * 1e9}]] \
        [sizing_test::near slewing [dict get $result slewing_ns] [expr {($step - $edge) * $ceff / (2 * $current) * 1e9}]]
} -result {{} {} {}}

test sizing-hand-settling "the error left at the sized step is the settling share" -body {
    set result $sizing_test::result
    set error [sizing::settling_error [dict get $result recovery_step_v] 45.5e-9 [expr {[dict get $result tau_ns] * 1e-9}] \
        [expr {[dict get $result slew_rate_v_us] * 1e6}] [dict get $result linear_edge_v]]
    sizing_test::near error $error 0.3e-3
} -result {}

test sizing-hand-settling-ramp "settling at the worst point starts from an opposite 1.1 V residue" -body {
    set result $sizing_test::result
    set tau [expr {[dict get $result tau_ns] * 1e-9}]
    set rate [expr {[dict get $result slew_rate_v_us] * 1e6}]
    set edge [dict get $result linear_edge_v]
    set step [expr {0.6 + 1.1 * [dict get $result start_fraction high]}]
    set error [expr {$edge * exp(-(45.5e-9 - ($step - $edge) / $rate) / $tau)}]
    sizing_test::near settling [lindex [dict get $result worst_terms_mv] 1] [expr {$error * 1e3}]
} -result {}

test sizing-hand-settling-small "a step below the slewing edge settles on one pole" -body {
    sizing_test::near error [sizing::settling_error 0.2 10e-9 5e-9 80e6 0.44] [expr {0.2 * exp(-2)}]
} -result {}

test sizing-hand-currents "branch currents and supply" -body {
    set result $sizing_test::result
    set input [dict get $result input_current_ua]
    list \
        [sizing_test::near tail [dict get $result tail_current_ua] [expr {2 * $input}]] \
        [sizing_test::near fold [dict get $result fold_current_ua] [expr {2.25 * $input}]] \
        [sizing_test::near supply [dict get $result supply_current_ma] [expr {4.5 * $input / 1000 + 0.22}]]
} -result {{} {} {}}

test sizing-hand-gain "gain at the swing ends from the 0.7 mV share at the lowest f" -body {
    set result $sizing_test::result
    set f [dict get $result feedback_factor low]
    list \
        [sizing_test::near gain [dict get $result open_loop_db] [expr {20 * log10((1.1 / 0.7e-3 - 1) / $f)}]] \
        [dict get $result gain_swing_end_db]
} -result {{} 72}

test sizing-hand-ratio "systematic Cs/Cf allowance from the 0.15 mV share at 0.75 V" -body {
    list [dict get $sizing_test::result ratio_span_v] [dict get $sizing_test::result ratio_allowance_pct]
} -result {0.75 0.02}

test sizing-hand-ratio-sigma "random Cs/Cf sigma from the kit's 4.7e-3 um, 8 units a bank" -body {
    set result $sizing_test::result
    list \
        [sizing_test::near coefficient [dict get $result mim_mismatch_coefficient] 4.7e-3 1e-12] \
        [sizing_test::near nominal [dict get $result ratio_sigma_pct nominal] [expr {100 * 4.7e-3 / 7.85 * sqrt(2 / 8.0)}]] \
        [sizing_test::near high [dict get $result ratio_sigma_pct high] [expr {100 * 4.7e-3 / 7.945 * sqrt(2 / 8.0)}]] \
        [sizing_test::near low [dict get $result ratio_sigma_pct low] [expr {100 * 4.7e-3 / 7.755 * sqrt(2 / 8.0)}]] \
        [sizing_test::near random [dict get $result ratio_random_pct] [expr {300 * 4.7e-3 / 7.755 * sqrt(2 / 8.0)}]]
} -result {{} {} {} {} {}}

test sizing-hand-worst "worst point at 0.20 V with D = 1 from a threshold 50 mV early, either sign, terms summed there" -body {
    set result $sizing_test::result
    set f [dict get $result feedback_factor low]
    set gain_error [expr {0.6 / (1 + $f * 10 ** (72 / 20.0)) * 1e3}]
    set random [expr {3 * 4.7e-3 / 7.755 * sqrt(2 / 8.0) * 0.8 * 1e3}]
    set settling [lindex [dict get $result worst_terms_mv] 1]
    list \
        [format %.3f [expr {abs([dict get $result worst_vin_v])}]] \
        [expr {[dict get $result worst_decision] * [dict get $result worst_vin_v] > 0}] \
        [sizing_test::near random [lindex [dict get $result worst_terms_mv] 3] $random] \
        [sizing_test::near sum [dict get $result worst_error_mv] [expr {$gain_error + $settling + 0.0002 * 800 + $random + 0.4}]] \
        [sizing_test::near total [dict get $result residue_total_mv] [expr {[dict get $result worst_error_mv] + 0.3}]]
} -result {0.200 1 {} {} {}}

test sizing-hand-recovery "full-scale sample after the over-range output" -body {
    set result $sizing_test::result
    set f [dict get $result feedback_factor low]
    set gain_error [expr {1.0 / (1 + $f * 10 ** (72 / 20.0)) * 1e3}]
    list \
        [format %.3f [expr {abs([dict get $result recovery_vin_v])}]] \
        [sizing_test::near sum [dict get $result recovery_error_mv] [expr {$gain_error + 0.3 + 0.4}]] \
        [sizing_test::near total [dict get $result recovery_total_mv] [expr {[dict get $result recovery_error_mv] + 0.3}]]
} -result {1.000 {} {}}

test sizing-hand-noise "sampled and OTA noise at nominal capacitance" -body {
    set result $sizing_test::result
    set kt [expr {1.380649e-23 * 398.15}]
    set c [expr {2 * [dict get $result cs_pf nominal] * 1e-12}]
    set excess [expr {1 + (0.58 * 5.5 * 2.25 + 1.35 * 7.5 * 1.25) / (1.35 * 10)}]
    set ota [expr {sqrt(2 * $kt * 1.35 * $excess / ([dict get $result feedback_factor nominal] \
        * [dict get $result effective_load_pf nominal] * 1e-12 * 4))}]
    lassign [dict get $result noise_uv nominal] sampled amplifier switches total
    list \
        [sizing_test::near sampled $sampled [expr {sqrt(2 * $kt / $c) * 1e6}]] \
        [sizing_test::near amplifier $amplifier [expr {$ota * 1e6}]] \
        [sizing_test::near total $total [expr {sqrt($sampled ** 2 + $amplifier ** 2 + 30 ** 2)}]]
} -result {{} {} {}}

test sizing-hand-offset "OTA offset, 3 sigma of the pair, at the output" -body {
    set result $sizing_test::result
    set input [expr {3 * sqrt(2) * 8.2 / sqrt([dict get $result pair_width_um])}]
    list \
        [sizing_test::near input [dict get $result ota_offset_input_mv] $input] \
        [sizing_test::near output [dict get $result ota_offset_output_mv] [expr {$input / [dict get $result feedback_factor nominal]}]]
} -result {{} {}}

# JUST PAST EACH LIMIT
test sizing-limit-residue "reserve 1 uV past the residue limit" -body {
    set reserve [expr {2.0 - [dict get $sizing_test::result worst_error_mv] + 0.001}]
    sizing_test::refused {budget reserve_mv} $reserve
} -match glob -result {sizing: residue error 1.679 mV at Vin = -0.200 V, D = -1, plus the * mV reserve is above the 2.0 mV limit}

test sizing-limit-residue-inside "reserve 1 uV inside the residue limit" -body {
    set reserve [expr {2.0 - [dict get $sizing_test::result worst_error_mv] - 0.001}]
    dict get [sizing_test::sized {budget reserve_mv} $reserve] gain_swing_end_db
} -result 72

test sizing-limit-gain-share "a gain share of 1.3 mV does not close beside the threshold" -body {
    sizing_test::refused {budget gain_mv} 1.3
} -match glob -result {sizing: residue error * at Vin = -0.200 V, D = -1, *above the 2.0 mV limit}

test sizing-limit-ratio-share "the former 0.3 mV systematic share does not close with the random term" -body {
    sizing_test::refused {budget ratio_mv} 0.3
} -result {sizing: residue error 1.839 mV at Vin = -0.200 V, D = -1, plus the 0.3 mV reserve is above the 2.0 mV limit}

# The coefficient scales only the random term, which is largest at the
# worst point, so the sum moves by exactly the step asked for.
test sizing-limit-random "kit coefficient that puts the random term 1 uV past the residue limit" -body {
    set result $sizing_test::result
    set random [lindex [dict get $result worst_terms_mv] 3]
    set room [expr {2.0 - [dict get $result residue_total_mv]}]
    set coefficient [format %.12g [expr {[dict get $result mim_mismatch_coefficient] * ($random + $room + 0.001) / $random}]]
    sizing_test::sized_under [sizing_test::kit_with $coefficient]
} -result {sizing: residue error 1.701 mV at Vin = -0.200 V, D = -1, plus the 0.3 mV reserve is above the 2.0 mV limit}

test sizing-limit-random-inside "kit coefficient that puts the random term 1 uV inside the residue limit" -body {
    set result $sizing_test::result
    set random [lindex [dict get $result worst_terms_mv] 3]
    set room [expr {2.0 - [dict get $result residue_total_mv]}]
    set coefficient [format %.12g [expr {[dict get $result mim_mismatch_coefficient] * ($random + $room - 0.001) / $random}]]
    set total [dict get [sizing_test::sized_under [sizing_test::kit_with $coefficient]] residue_total_mv]
    sizing_test::near total $total 1.999 1e-6
} -result {}

test sizing-random-corner "the largest sigma over the corners sets the random term, in both orders" -body {
    set swapped [sizing_test::sized {corner mim_high} {density 2.23 offset 0.05}]
    list \
        [sizing_test::near low [dict get $sizing_test::result ratio_random_pct] \
            [expr {3 * [dict get $sizing_test::result ratio_sigma_pct low]}] 1e-12] \
        [sizing_test::near high [dict get $swapped ratio_random_pct] \
            [expr {3 * [dict get $swapped ratio_sigma_pct high]}] 1e-12] \
        [expr {[dict get $swapped ratio_sigma_pct high] > [dict get $swapped ratio_sigma_pct low]}]
} -result {{} {} 1}

test sizing-limit-recovery "recovery limit 1 uV below the recovery sum with the reserve" -body {
    set limit [expr {[dict get $sizing_test::result recovery_total_mv] - 0.001}]
    sizing_test::refused {specification recovery_error_mv} $limit
} -match glob -result {sizing: recovery error 1.297 mV at Vin = 1.000 V, D = 1 after the 2.0 V over-range output, plus the 0.3 mV reserve is above the * mV limit}

test sizing-limit-recovery-inside "recovery limit 1 uV above the recovery sum with the reserve" -body {
    set limit [expr {[dict get $sizing_test::result recovery_total_mv] + 0.001}]
    dict get [sizing_test::sized {specification recovery_error_mv} $limit] recovery_decision
} -result 1

# Below the clip at which the two steps are equal the ramp's step sets the
# current, and the clip no longer moves any result. The smaller current
# leaves the threshold points short of the budget, so these runs take a
# systematic share of 0.075 mV.
test sizing-recovery-step-order "the larger of the ramp and recovery steps sets the current, in both orders" -body {
    set result $sizing_test::result
    set fraction [dict get $result start_fraction high]
    set equal [expr {(1.1 * (1 + $fraction) - 1.0) / $fraction}]
    set below [sizing_test::sized {budget ratio_mv} 0.075 {recovery clip_v} [expr {$equal - 0.01}]]
    set lower [sizing_test::sized {budget ratio_mv} 0.075 {recovery clip_v} [expr {$equal - 0.2}]]
    set above [sizing_test::sized {budget ratio_mv} 0.075 {recovery clip_v} [expr {$equal + 0.01}]]
    list \
        [sizing_test::near ramp_step [dict get $below ramp_step_v] [expr {1.1 * (1 + [dict get $below start_fraction high])}]] \
        [expr {[dict get $below input_current_ua] == [dict get $lower input_current_ua]}] \
        [expr {[dict get $above input_current_ua] > [dict get $below input_current_ua]}] \
        [expr {[dict get $result input_current_ua] > [dict get $above input_current_ua]}]
} -result {{} 1 1 1}

test sizing-limit-noise "switch noise 0.01 uV past the noise limit at low capacitance" -body {
    lassign [dict get $sizing_test::result noise_uv low] sampled amplifier
    sizing_test::refused {noise switches_uv} [expr {sqrt(200.0 ** 2 - $sampled ** 2 - $amplifier ** 2) + 0.01}]
} -result {sizing: input noise 200.0 uV at low capacitance is above the 200 uV limit}

test sizing-limit-noise-inside "switch noise 0.01 uV inside the noise limit" -body {
    lassign [dict get $sizing_test::result noise_uv low] sampled amplifier
    set result [sizing_test::sized {noise switches_uv} [expr {sqrt(200.0 ** 2 - $sampled ** 2 - $amplifier ** 2) - 0.01}]]
    expr {[lindex [dict get $result noise_uv low] 3] < 200}
} -result 1

test sizing-limit-supply "other currents 0.1 uA past the supply limit" -body {
    set bias [expr {1.5 - [dict get $sizing_test::result supply_current_ma] + 0.10 + 0.0001}]
    sizing_test::refused {currents bias_ma} $bias
} -result {sizing: supply current 1.500 mA is above the 1.5 mA limit}

test sizing-limit-supply-inside "other currents 0.1 uA inside the supply limit" -body {
    set bias [expr {1.5 - [dict get $sizing_test::result supply_current_ma] + 0.10 - 0.0001}]
    expr {[dict get [sizing_test::sized {currents bias_ma} $bias] supply_current_ma] < 1.5}
} -result 1

test sizing-limit-offset "comparator offset 10 uV past the tolerance left by the OTA" -body {
    set limit [expr {[dict get $sizing_test::result offset_tolerance_left_v] * 1e3 + 0.01}]
    sizing_test::refused {specification comparator_offset_mv} $limit
} -match glob -result {sizing: comparator offset limit * mV is not inside the 246.8 mV of RSD tolerance left by the OTA offset}

test sizing-limit-offset-inside "comparator offset 10 uV inside the tolerance left by the OTA" -body {
    set limit [expr {[dict get $sizing_test::result offset_tolerance_left_v] * 1e3 - 0.01}]
    dict get [sizing_test::sized {specification comparator_offset_mv} $limit] offset_tolerance_v
} -result 0.25

test sizing-limit-offset-tolerance "a comparator offset of Vref/4 is not inside the tolerance" -body {
    sizing_test::refused {specification comparator_offset_mv} 250
} -result {sizing: comparator offset limit 250 mV is not inside the RSD tolerance 250.0 mV}

test sizing-limit-headroom "folding sources 1 mV past the headroom at 3.0 V" -body {
    sizing_test::refused {ota supply_low_v} [expr {2.2 + 4 / 5.5 - 0.001}]
} -match glob -result {sizing: input 'ota source_gm_id' leaves 0.727 V for source and cascode, only 0.726 V above the swing}

test sizing-limit-headroom-sinks "sinks past the headroom below 1.1 V" -body {
    sizing_test::refused {ota sink_gm_id} [expr {4 / 1.101}]
} -match glob -result {sizing: input 'ota sink_gm_id' leaves 1.101 V*}

test sizing-limit-time "no settling time after the gap and the decision" -body {
    sizing_test::refused {timing decision_ns} 48.5
} -result {sizing: inputs 'timing nonoverlap_ns' and 'timing decision_ns' leave no settling time in 50 ns}

test sizing-limit-residue-time "a read time past half the clock period" -body {
    sizing_test::refused {specification residue_time_ns} 50.1
} -result {sizing: input 'specification residue_time_ns' is 50.1 ns, longer than half the clock period}

test sizing-limit-gm-id "gm/Id above the device run" -body {
    sizing_test::refused {ota input_gm_id} 14
} -result {sizing: input 'ota input_gm_id' is 14, outside the device run's 7.503 to 13.446}

test sizing-limit-pair-length "pair length unlike the device run" -body {
    sizing_test::refused {lengths pair} 0.5
} -result {sizing: input 'lengths pair' is 0.5 um, the device run is at 1 um}

test sizing-limit-unit "a bank of 128 units is below capacitor_array's smallest unit" -body {
    sizing_test::refused {capacitors bank_units} 128
} -match glob -result {sizing: unit capacitor side * um is outside capacitor_array's 2 to 30 um*}

# MISMATCH DECK
# 200 samples give the sigma to about 5 % (one standard error), so the
# deck and the script must agree within 15 %.
test sizing-deck-sigma "the mismatch run's Cs/Cf sigma against the script's at tt" -body {
    lassign [sizing_test::run_deck committed] failed figures messages
    set script [dict get $sizing_test::result ratio_sigma_pct nominal]
    list $failed $messages [dict get $figures samples] \
        [sizing_test::near bank [dict get $figures bank_model_ff] [expr {[dict get $sizing_test::result cs_pf nominal] * 1e3}] 1e-5] \
        [sizing_test::near sigma [dict get $figures ratio_sigma_pct] $script 0.15]
} -result {0 {} 200 {} {}}

test sizing-deck-unit-dropped "a Cf bank with a unit dropped stops the mismatch run" -body {
    lassign [sizing_test::run_deck dropped {"XF8 tf bf" "*XF8 tf bf"}] failed figures messages
    list $failed $messages
} -match glob -result {1 {{mim_mismatch: Cf bank mean is -12.* % off 8 units of the model}}}

test sizing-deck-unit-garbled "a Cs unit without its width stops the mismatch run" -body {
    lassign [sizing_test::run_deck garbled {"XS3 ts bs sky130_fd_pr__cap_mim_m3_1 w={c_unit_side}" "XS3 ts bs sky130_fd_pr__cap_mim_m3_1 w="}] failed figures messages
    list $failed $messages
} -match glob -result {1 {{mim_mismatch: Cs bank mean is * % off 8 units of the model}}}

test sizing-deck-mismatch-off "a run without mismatch stops" -body {
    lassign [sizing_test::run_deck off {MC_MM_SWITCH=1 MC_MM_SWITCH=0}] failed figures messages
    list $failed $messages
} -result {1 {{mim_mismatch: no mismatch, sigma 0 %}}}

# The noise factors in the inputs are the deck's rows at the inputs' gm/Id,
# rounded to 0.01.
test sizing-deck-noise-factor "the device noise run's factors at the OTA's gm/Id against the inputs" -body {
    lassign [sizing_test::run_noise_deck committed] failed rows messages
    set noise [dict get $sizing_test::inputs noise]
    set ota [dict get $sizing_test::inputs ota]
    list $failed $messages [llength $rows] \
        [sizing_test::near pair [sizing_test::gamma_at $rows pair [dict get $ota input_gm_id]] [dict get $noise gamma_n] 0.01] \
        [sizing_test::near sink [sizing_test::gamma_at $rows sink [dict get $ota sink_gm_id]] [dict get $noise gamma_n] 0.01] \
        [sizing_test::near source [sizing_test::gamma_at $rows source [dict get $ota source_gm_id]] [dict get $noise gamma_p] 0.01]
} -result {0 {} 15 {} {} {}}

test sizing-deck-noise-leak "a leak beside the pair finger stops the device noise run" -body {
    lassign [sizing_test::run_noise_deck leak [list "VSENSEPAIR dpair dpairx 0" "VSENSEPAIR dpair dpairx 0\nRLEAK dpairx 0 1meg"]] failed rows messages
    list $failed $rows $messages
} -result {1 {} {{device_noise: part of the pair finger's drain current misses its sense source}}}

test sizing-deck-noise-garbled "a pair finger without its width stops the device noise run" -body {
    lassign [sizing_test::run_noise_deck garbled {"sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1" "sky130_fd_pr__nfet_g5v0d10v5 w= l=1"}] failed rows messages
    list $failed $rows $messages
} -result {1 {} {{device_noise: the pair finger is not 10/1 um}}}

# MISSING AND GARBLED INPUTS
test sizing-input-missing "a missing share" -body {
    sizing_test::without {budget gain_mv}
} -result {sizing: input 'budget gain_mv' is missing}

test sizing-input-missing-group "a missing group" -body {
    sizing_test::without {input_device}
} -result {sizing: input 'input_device length_um' is missing}

test sizing-input-garbled "a share with its unit written in" -body {
    sizing_test::refused {budget gain_mv} 0.7mV
} -result {sizing: input 'budget gain_mv' is '0.7mV', not a number}

test sizing-input-infinite "an infinite noise factor" -body {
    sizing_test::refused {noise gamma_n} Inf
} -result {sizing: input 'noise gamma_n' is 'Inf', not a number}

test sizing-input-missing-noise-factor "the PMOS noise factor missing" -body {
    sizing_test::without {noise gamma_p}
} -result {sizing: input 'noise gamma_p' is missing}

test sizing-input-former-noise-factor "the former single noise factor is not a known input" -body {
    sizing_test::refused {noise gamma} 0.67
} -result {sizing: input 'noise gamma' is not a known input}

test sizing-input-negative "a negative kT/C share" -body {
    sizing_test::refused {noise sampled_uv} -75
} -result {sizing: input 'noise sampled_uv' is -75, must be above 0}

test sizing-input-fraction "a bank of 8.5 units" -body {
    sizing_test::refused {capacitors bank_units} 8.5
} -result {sizing: input 'capacitors bank_units' is '8.5', not a whole number of at least 1}

test sizing-input-unknown "a misspelt share" -body {
    sizing_test::refused {budget gian_mv} 0.7
} -result {sizing: input 'budget gian_mv' is not a known input}

test sizing-input-mim "a capacitor corner without its offset" -body {
    sizing_test::refused {corner mim_high} {density 2.23}
} -result {sizing: input 'corner mim_high' is 'density 2.23', not a dict of density and offset}

test sizing-input-rows-short "a device row without its Cgg" -body {
    sizing_test::refused {input_device rows} {{0.4 13.4 1.81} {0.6 12.3}}
} -result {sizing: input 'input_device rows' row '0.6 12.3' is not density, gm/Id and Cgg}

test sizing-input-rows-order "device rows out of order" -body {
    sizing_test::refused {input_device rows} {{0.6 12.3 1.82} {0.4 13.4 1.81}}
} -match glob -result {sizing: input 'input_device rows' row '0.4 13.4 1.81' must have a higher density*}

test sizing-input-clip-missing "a missing clip level" -body {
    sizing_test::without {recovery clip_v}
} -result {sizing: input 'recovery clip_v' is missing}

test sizing-input-clip-garbled "a clip level with its unit written in" -body {
    sizing_test::refused {recovery clip_v} 2.0V
} -result {sizing: input 'recovery clip_v' is '2.0V', not a number}

test sizing-input-kit-name "a kit name that leaves its folder" -body {
    sizing_test::refused {kit name} ../sky130A
} -result {sizing: input 'kit name' is '../sky130A', not a folder name}

# KIT MODELS
test sizing-kit-no-root "PDK_ROOT not set" -body {
    sizing_test::sized_under ""
} -result {sizing: PDK_ROOT is not set, and the MIM mismatch coefficient is read from the kit under it}

test sizing-kit-unknown "a kit that is not under PDK_ROOT" -body {
    sizing_test::refused {kit name} nokit
} -result "sizing: no kit model file [file join $::env(PDK_ROOT) nokit libs.tech combined continuous models_capacitors.spice]"

test sizing-kit-no-global "a kit without its global model file" -body {
    sizing_test::sized_under [file join $sizing_test::cases sizing_kit] {kit name} no_global
} -match glob -result {sizing: no kit model file */sizing_kit/no_global/libs.tech/combined/continuous/models_global.spice}

test sizing-kit-no-coefficient "a global model file without the coefficient" -body {
    sizing_test::sized_under [file join $sizing_test::cases sizing_kit] {kit name} no_coefficient
} -match glob -result {sizing: kit model file */no_coefficient/*/models_global.spice sets no sw_mm_cmim, the mismatch coefficient of sky130_fd_pr__cap_mim_m3_1}

test sizing-kit-garbled "a coefficient with a letter O in its exponent" -body {
    sizing_test::sized_under [file join $sizing_test::cases sizing_kit] {kit name} garbled
} -match glob -result {sizing: sw_mm_cmim in */garbled/*/models_global.spice is '4.700e-O3', not a positive number}

test sizing-kit-twice "a coefficient given twice" -body {
    sizing_test::sized_under [file join $sizing_test::cases sizing_kit] {kit name} twice
} -match glob -result {sizing: kit model file */twice/*/models_global.spice sets sw_mm_cmim 2 times}

test sizing-kit-no-term "a MIM model without its mismatch term" -body {
    sizing_test::sized_under [file join $sizing_test::cases sizing_kit] {kit name} no_term
} -match glob -result {sizing: sky130_fd_pr__cap_mim_m3_1 in */no_term/*/models_capacitors.spice has no mismatch term of the form k / sqrt(wc * lc * mult)}

test sizing-kit-read "the coefficient is read from the kit, not from the inputs" -body {
    set result [sizing_test::sized_under [sizing_test::kit_with 2.35e-3]]
    list [dict get $result mim_mismatch_coefficient] \
        [sizing_test::near random [dict get $result ratio_random_pct] [expr {[dict get $sizing_test::result ratio_random_pct] / 2}]]
} -result {0.00235 {}}

test sizing-inputs-file-garbled "an inputs file that does not parse" -body {
    sizing::load_inputs [file join $sizing_test::cases sizing_garbled_inputs.tcl]
} -returnCodes error -match glob -result {sizing: inputs file * does not run: *}

test sizing-inputs-file-empty "an inputs file without stage_inputs" -body {
    sizing::load_inputs [file join $sizing_test::cases sizing_no_inputs.tcl]
} -returnCodes error -match glob -result {sizing: inputs file * sets no stage_inputs}

test sizing-inputs-file-absent "a missing inputs file" -body {
    sizing::load_inputs [file join $sizing_test::cases sizing_absent_inputs.tcl]
} -returnCodes error -match glob -result {sizing: no inputs file *}

cleanupTests
