package require tcltest
package require kiesel
namespace import -force ::tcltest::*

namespace eval switch_test {
    variable folder [file join [temporaryDirectory] sampling_switch]
    variable drc_style [drc list style]
    variable root $::env(KIESEL_ROOT)
    file delete -force $folder
    file mkdir $folder
}

proc switch_test::parameters {args} {
    variable folder
    return [dict merge [list name switch_probe form cmos w 2 fingers 2 p_fingers 4 folder $folder] $args]
}

# parameters without the finger count of a device the form lacks
proc switch_test::form_parameters {form args} {
    set given [parameters form $form {*}$args]
    switch -- $form {
        nmos {return [dict remove $given p_fingers]}
        pmos {return [dict remove $given fingers]}
    }
    return $given
}

proc switch_test::resolve {args} {
    return [kiesel::resolve sampling_switch $kiesel::sampling_switch_schema [parameters {*}$args]]
}

# Full DRC of the cell just drawn. The edit cell is compared first because
# loading a missing cell would give an empty and therefore clean layout.
proc switch_test::drc_errors {name} {
    if {[cellname list self] ne $name} {
        error "edit cell is '[cellname list self]', not '$name'"
    }
    drc style drc(full)
    drc on
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    drc off
    return $count
}

proc switch_test::subcircuit {name} {
    variable folder
    set channel [open [file join $folder schematic $name.spice]]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return [lrange $lines 1 end]
}

proc switch_test::missing_outputs {name} {
    variable folder
    return [lmap path [list [file join mag $name.mag] [file join gds $name.gds]] {
        if {[file isfile [file join $folder $path]]} continue
        set path
    }]
}

# Expected device lines of one device type
proc switch_test::devices {type fingers w l} {
    if {$type eq "n"} {
        lassign {N CK CKB VSS sky130_fd_pr__nfet_g5v0d10v5} suffix gate dummy_gate body model
    } else {
        lassign {P CKB CK VDD sky130_fd_pr__pfet_g5v0d10v5} suffix gate dummy_gate body model
    }
    set lines {}
    for {set index 1} {$index <= $fingers} {incr index} {
        lappend lines "XM$suffix$index IN $gate OUT $body $model W=$w L=$l"
    }
    for {set index 1} {$index <= $fingers / 2} {incr index} {
        lappend lines "XD$suffix$index OUT $dummy_gate OUT $body $model W=$w L=$l"
    }
    return $lines
}

# LIMITS
foreach {test key value} {
    switch-width-below-minimum            w           0.415
    switch-width-above-maximum            w           20.005
    switch-length-below-minimum           l           0.495
    switch-length-above-maximum           l           20.005
    switch-fingers-below-minimum          fingers     0
    switch-fingers-above-maximum          fingers     402
    switch-p-fingers-below-minimum        p_fingers   0
    switch-p-fingers-above-maximum        p_fingers   402
    switch-bus-width-below-minimum        bus_width   0.315
    switch-bus-width-above-maximum        bus_width   1.005
    switch-ring-width-below-minimum       ring_width  0.405
    switch-ring-width-above-maximum       ring_width  2.005
    switch-ring-pitch-below-minimum       ring_pitch  0.355
    switch-ring-pitch-above-maximum       ring_pitch  5.005
} {
    test $test "sampling_switch rejects $key $value" \
        -body [list kiesel::sampling_switch [switch_test::parameters $key $value]] \
        -returnCodes error -match glob -result "sampling_switch: *'$key'*"
}

foreach {test key value expected} {
    switch-width-at-minimum               w           0.42        420
    switch-width-at-maximum               w           20.0        20000
    switch-length-default                 l           0.5         500
    switch-length-at-maximum              l           20.0        20000
    switch-fingers-at-minimum             fingers     2           2
    switch-fingers-at-maximum             fingers     400         400
    switch-p-fingers-at-minimum           p_fingers   2           2
    switch-p-fingers-at-maximum           p_fingers   400         400
    switch-bus-width-at-minimum           bus_width   0.32        320
    switch-bus-width-at-maximum           bus_width   1.0         1000
    switch-ring-width-at-minimum          ring_width  0.41        410
    switch-ring-width-at-maximum          ring_width  2.0         2000
    switch-ring-pitch-at-minimum          ring_pitch  0.36        360
    switch-ring-pitch-at-maximum          ring_pitch  5.0         5000
} {
    test $test "resolve accepts $key $value" \
        -body [list dict get [switch_test::resolve $key $value] $key] \
        -result $expected
}

test switch-defaults "form cmos and l 0.5 unless given" -body {
    set values [kiesel::resolve sampling_switch $kiesel::sampling_switch_schema \
        [dict remove [switch_test::parameters] form]]
    list [dict get $values form] [dict get $values l]
} -result {cmos 500}

# MISSING AND GARBLED PARAMETERS
foreach {test form key} {
    switch-missing-name                   cmos        name
    switch-missing-width                  cmos        w
    switch-cmos-missing-fingers           cmos        fingers
    switch-cmos-missing-p-fingers         cmos        p_fingers
    switch-nmos-missing-fingers           nmos        fingers
    switch-pmos-missing-p-fingers         pmos        p_fingers
} {
    test $test "sampling_switch $form without $key" \
        -body [list kiesel::sampling_switch [dict remove [switch_test::form_parameters $form] $key]] \
        -returnCodes error -match glob -result "sampling_switch: missing parameter '$key'"
}

foreach {test key value} {
    switch-width-not-a-number             w           abc
    switch-width-off-grid                 w           2.003
    switch-width-infinite                 w           inf
    switch-width-nan                      w           nan
    switch-length-negative                l           -0.5
    switch-fingers-not-whole              fingers     2.5
    switch-fingers-not-a-number           fingers     four
    switch-p-fingers-not-a-number         p_fingers   {}
    switch-bus-width-not-a-number         bus_width   wide
    switch-name-leading-digit             name        1bad
    switch-name-with-dash                 name        a-b
    switch-form-unknown                   form        tgate
    switch-folder-with-space              folder      {a b}
} {
    test $test "sampling_switch rejects $key '$value'" \
        -body [list kiesel::sampling_switch [switch_test::parameters $key $value]] \
        -returnCodes error -match glob -result "sampling_switch: *'$key'*"
}

test switch-nmos-with-p-fingers "an NMOS switch has no PMOS to size" -body {
    kiesel::sampling_switch [switch_test::parameters form nmos]
} -returnCodes error -match glob -result {sampling_switch: *'p_fingers'*form nmos*}

test switch-pmos-with-fingers "a PMOS switch has no NMOS to size" -body {
    kiesel::sampling_switch [switch_test::parameters form pmos]
} -returnCodes error -match glob -result {sampling_switch: *'fingers'*form pmos*}

test switch-unknown-key "sampling_switch rejects a key outside its schema" -body {
    kiesel::sampling_switch [switch_test::parameters ratio 2.5]
} -returnCodes error -match glob -result {sampling_switch: *'ratio'*}

test switch-odd-parameter-list "sampling_switch rejects a key without a value" -body {
    kiesel::sampling_switch {name switch_probe w 2 fingers}
} -returnCodes error -match glob -result {sampling_switch: *not key and value pairs}

# ODD FINGERS
foreach {test form key value} {
    switch-cmos-odd-fingers               cmos        fingers     3
    switch-cmos-odd-p-fingers             cmos        p_fingers   5
    switch-nmos-odd-fingers               nmos        fingers     7
    switch-pmos-odd-p-fingers             pmos        p_fingers   399
} {
    test $test "$form switch rejects $key $value, whose half is no whole dummy" \
        -body [list kiesel::sampling_switch [switch_test::form_parameters $form $key $value]] \
        -returnCodes error -match glob -result "sampling_switch: parameter '$key' is $value, not even*"
}

# ROW NETS
test switch-row-two-fingers "the lone dummy finger sits right of the device" -body {
    kiesel::switch_row_nets CK CKB 2
} -result {{CK CK CKB} {OUT IN OUT OUT}}

test switch-row-four-fingers "one dummy finger at each end, every end strip on OUT" -body {
    kiesel::switch_row_nets CK CKB 4
} -result {{CKB CK CK CK CK CKB} {OUT OUT IN OUT IN OUT OUT}}

test switch-row-ten-fingers "five dummy fingers, two left and three right" -body {
    lassign [kiesel::switch_row_nets CKB CK 10] gates strips
    list [llength [lsearch -all $gates CK]] [lrange $gates 0 2] [lrange $gates end-3 end] \
        [llength [lsearch -all $strips IN]] [lrange $strips 0 2] [lrange $strips end-3 end]
} -result {5 {CK CK CKB} {CKB CK CK CK} 5 {OUT OUT OUT} {OUT OUT OUT OUT}}

# DRAWN FORMS
test switch-cmos-drc-clean "cmos, w 2, two and four fingers" -body {
    kiesel::sampling_switch [switch_test::parameters name switch_cmos_probe]
    switch_test::drc_errors switch_cmos_probe
} -result 0

test switch-cmos-outputs "layout and GDS are saved" -body {
    switch_test::missing_outputs switch_cmos_probe
} -result {}

test switch-cmos-subcircuit "ports, main devices and their dummies" -body {
    switch_test::subcircuit switch_cmos_probe
} -result [list {.subckt switch_cmos_probe IN OUT CK CKB VDD VSS} \
    {*}[switch_test::devices n 2 2 0.5] {*}[switch_test::devices p 4 2 0.5] \
    {.ends switch_cmos_probe}]

test switch-nmos-drc-clean "nmos, w 5, l 0.7, six fingers" -body {
    kiesel::sampling_switch [switch_test::form_parameters nmos name switch_nmos_probe w 5 l 0.7 fingers 6]
    switch_test::drc_errors switch_nmos_probe
} -result 0

test switch-nmos-outputs "layout and GDS are saved" -body {
    switch_test::missing_outputs switch_nmos_probe
} -result {}

test switch-nmos-subcircuit "ports and devices of an NMOS switch" -body {
    switch_test::subcircuit switch_nmos_probe
} -result [list {.subckt switch_nmos_probe IN OUT CK CKB VSS} \
    {*}[switch_test::devices n 6 5 0.7] {.ends switch_nmos_probe}]

test switch-pmos-drc-clean "pmos, w 1, two fingers" -body {
    kiesel::sampling_switch [switch_test::form_parameters pmos name switch_pmos_probe w 1 p_fingers 2]
    switch_test::drc_errors switch_pmos_probe
} -result 0

test switch-pmos-outputs "layout and GDS are saved" -body {
    switch_test::missing_outputs switch_pmos_probe
} -result {}

test switch-pmos-subcircuit "ports and devices of a PMOS switch" -body {
    switch_test::subcircuit switch_pmos_probe
} -result [list {.subckt switch_pmos_probe IN OUT CK CKB VDD} \
    {*}[switch_test::devices p 2 1 0.5] {.ends switch_pmos_probe}]

# ACCEPTED EXTREMES
# The widest accepted row with the widest buses and ring must keep every
# diffusion within the 15 um of the latch-up rules.
test switch-widest-drc-clean "w 20, 40 fingers, bus 1.0, ring 2.0, pitch 5.0" -body {
    kiesel::sampling_switch [switch_test::parameters name switch_wide_probe w 20 fingers 40 \
        p_fingers 40 bus_width 1.0 ring_width 2.0 ring_pitch 5.0]
    switch_test::drc_errors switch_wide_probe
} -result 0

test switch-narrowest-drc-clean "w 0.42, bus 0.32, ring 0.41, pitch 0.36" -body {
    kiesel::sampling_switch [switch_test::parameters name switch_narrow_probe w 0.42 \
        bus_width 0.32 ring_width 0.41 ring_pitch 0.36]
    switch_test::drc_errors switch_narrow_probe
} -result 0

test switch-longest-drc-clean "l 20, cmos" -body {
    kiesel::sampling_switch [switch_test::parameters name switch_long_probe l 20 w 4]
    switch_test::drc_errors switch_long_probe
} -result 0

# DISTORTION READING
# A waveform as ngspice's wrdata writes it, 70 cycles of the coherent input
# frequency at a 0.25 ns step that does not divide the period.
proc switch_test::sine {path hd2 hd3 {frequency 4765625.0}} {
    set pi [expr {acos(-1)}]
    set omega [expr {2 * $pi * $frequency}]
    set second [expr {0.5 * pow(10, $hd2 / 20.0)}]
    set third [expr {0.5 * pow(10, $hd3 / 20.0)}]
    set stop [expr {70 / 4765625.0}]
    set channel [open $path w]
    for {set time 0.0; set index 0} {$time < $stop} {incr index; set time [expr {$index * 0.25e-9}]} {
        set value [expr {1.65 + 0.5 * sin($omega * $time) + $second * sin(2 * $omega * $time + 0.4) \
            + $third * sin(3 * $omega * $time + 1.1)}]
        puts $channel [format "%.9e %.9e" $time $value]
    }
    close $channel
    return $path
}

# exit code and output of the script
proc switch_test::distortion {args} {
    variable root
    set status [catch {exec python3 [file join $root analysis switch_distortion.py] {*}$args 2>@1} output options]
    if {$status == 0} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        return [list [lindex $code 2] $output]
    }
    return [list error $output]
}

proc switch_test::figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "no figure $name in '$output'"
    }
    return $value
}

foreach {test hd3} {
    switch-distortion-reads-minus-60      -60.0
    switch-distortion-reads-minus-76      -76.0
} {
    test $test "HD3 of a synthetic sine at $hd3 dBc is read within 0.5 dB" -body {
        set path [switch_test::sine [file join $switch_test::folder sine[string map {- m} $hd3].out] -55.0 $hd3]
        lassign [switch_test::distortion measure $path] status output
        set read [switch_test::figure $output hd3_dbc]
        list $status [expr {abs($read - $hd3) <= 0.5}]
    } -result {0 1}
}

test switch-distortion-just-past-limit "HD3 of -69.8 dBc fails a limit of -70 dBc" -body {
    set path [switch_test::sine [file join $switch_test::folder past.out] -55.0 -69.8]
    lassign [switch_test::distortion measure $path --max-hd3 -70] status output
    list $status [expr {abs([switch_test::figure $output hd3_dbc] + 69.8) <= 0.5}]
} -result {1 1}

test switch-distortion-just-inside-limit "HD3 of -70.3 dBc passes a limit of -70 dBc" -body {
    set path [switch_test::sine [file join $switch_test::folder inside.out] -55.0 -70.3]
    lindex [switch_test::distortion measure $path --max-hd3 -70] 0
} -result 0

test switch-distortion-missing-file "a missing waveform fails" -body {
    switch_test::distortion measure [file join $switch_test::folder absent.out] --max-hd3 -70
} -match glob -result {2 *no such file*}

test switch-distortion-garbled-file "a waveform with a line of text fails" -body {
    set path [file join $switch_test::folder garbled.out]
    file copy -force [switch_test::sine [file join $switch_test::folder clean.out] -55.0 -80.0] $path
    set channel [open $path a]
    puts $channel "Error: simulation interrupted"
    close $channel
    switch_test::distortion measure $path --max-hd3 -70
} -match glob -result {2 *unparsed line*}

test switch-distortion-empty-file "an empty waveform fails" -body {
    set path [file join $switch_test::folder empty.out]
    close [open $path w]
    switch_test::distortion measure $path --max-hd3 -70
} -match glob -result {2 *not a waveform*}

test switch-distortion-short-record "a record shorter than 61 cycles fails" -body {
    set path [file join $switch_test::folder short.out]
    set source [open [switch_test::sine [file join $switch_test::folder long.out] -55.0 -80.0]]
    set channel [open $path w]
    for {set index 0} {$index < 20000} {incr index} {
        puts $channel [gets $source]
    }
    close $channel
    close $source
    switch_test::distortion measure $path --max-hd3 -70
} -match glob -result {2 *shorter than 61 cycles*}

test switch-distortion-wrong-tone "a sine at another frequency fails" -body {
    set path [switch_test::sine [file join $switch_test::folder other.out] -55.0 -80.0 3.1e6]
    switch_test::distortion measure $path --max-hd3 -70
} -match glob -result {2 *largest tone*}

test switch-distortion-dropped-line "a cell line that ngspice drops fails the run" -body {
    switch_test::distortion run --netlist [file join $switch_test::root tests cases switch_distortion_garbled.spice] \
        --cell switch_probe --process tt --temp 27 --folder [file join $switch_test::folder dropped]
} -match glob -result {2 *dropped or zeroed 1 netlist lines*}

drc style $switch_test::drc_style
namespace delete switch_test
cleanupTests
