package require tcltest
package require kiesel
namespace import -force ::tcltest::*

namespace eval logic_test {
    variable folder [file join [temporaryDirectory] logic]
    file delete -force $folder
    file mkdir $folder
}

proc logic_test::parameters {args} {
    variable folder
    return [dict merge [list name logic_probe folder $folder] $args]
}

# Full DRC of the cell just drawn; the edit cell is compared first because
# loading a missing cell would give an empty and therefore clean layout
proc logic_test::drc_errors {name} {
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

proc logic_test::subcircuit {name} {
    variable folder
    set channel [open [file join $folder schematic $name.spice]]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return [lrange $lines 1 end]
}

proc logic_test::device {name drain gate source type w} {
    set model [expr {$type eq "n" ? "sky130_fd_pr__nfet_g5v0d10v5" : "sky130_fd_pr__pfet_g5v0d10v5"}]
    set body [expr {$type eq "n" ? "VSS" : "VDD"}]
    return "X$name $drain $gate $source $body $model W=$w L=0.5"
}

# LIMITS
foreach {test key value} {
    logic-drive-below-minimum          drive       0
    logic-drive-above-maximum          drive       9
    logic-n-width-below-minimum        w_n         0.415
    logic-n-width-above-maximum        w_n         10.005
    logic-p-width-below-minimum        w_p         0.415
    logic-p-width-above-maximum        w_p         10.005
    logic-length-below-minimum         l           0.495
    logic-length-above-maximum         l           2.005
    logic-bus-width-below-minimum      bus_width   0.315
    logic-bus-width-above-maximum      bus_width   1.005
    logic-ring-width-below-minimum     ring_width  0.405
    logic-ring-width-above-maximum     ring_width  2.005
    logic-ring-pitch-below-minimum     ring_pitch  0.355
    logic-ring-pitch-above-maximum     ring_pitch  5.005
} {
    test $test "inverter rejects $key $value" \
        -body [list kiesel::inverter [logic_test::parameters $key $value]] \
        -returnCodes error -match glob -result "inverter: *'$key'*"
}

foreach {test key value expected} {
    logic-drive-at-minimum             drive       1           1
    logic-drive-at-maximum             drive       8           8
    logic-n-width-at-minimum           w_n         0.42        420
    logic-p-width-at-maximum           w_p         10.0        10000
    logic-length-at-maximum            l           2.0         2000
} {
    test $test "resolve accepts $key $value" -body {
        dict get [kiesel::resolve inverter $kiesel::logic_schema \
            [logic_test::parameters function inverter w_n 1 w_p 2 $key $value]] $key
    } -result $expected
}

foreach {test function expected} {
    logic-widths-inverter      inverter  {1000 2000 500 1}
    logic-widths-nand2         nand2     {2000 2000 500 1}
    logic-widths-nor2          nor2      {1000 4000 500 1}
    logic-widths-sr-latch      sr_latch  {1000 4000 500 1}
} {
    test $test "$function widths, length and drive unless given" -body {
        set given [dict merge [dict get $kiesel::logic_widths $function] \
            [logic_test::parameters function $function]]
        set values [kiesel::resolve $function $kiesel::logic_schema $given]
        lmap key {w_n w_p l drive} {dict get $values $key}
    } -result $expected
}

# MISSING AND GARBLED PARAMETERS
test logic-missing-name "a cell needs its name" -body {
    kiesel::nand2 [dict remove [logic_test::parameters] name]
} -returnCodes error -result {nand2: missing parameter 'name'}

foreach {test key value} {
    logic-drive-not-whole              drive       1.5
    logic-drive-not-a-number           drive       two
    logic-n-width-off-grid             w_n         1.003
    logic-p-width-nan                  w_p         nan
    logic-length-infinite              l           inf
    logic-name-leading-digit           name        2nand
    logic-folder-with-space            folder      {a b}
} {
    test $test "nor2 rejects $key '$value'" \
        -body [list kiesel::nor2 [logic_test::parameters $key $value]] \
        -returnCodes error -match glob -result "nor2: *'$key'*"
}

test logic-function-given "the proc sets the function" -body {
    kiesel::inverter [logic_test::parameters function nand2]
} -returnCodes error -result {inverter: parameter 'function' is set by the proc}

test logic-unknown-key "sr_latch rejects a key outside its schema" -body {
    kiesel::sr_latch [logic_test::parameters fingers 2]
} -returnCodes error -match glob -result {sr_latch: *'fingers'*}

test logic-odd-parameter-list "a key without a value" -body {
    kiesel::inverter {name logic_probe drive}
} -returnCodes error -match glob -result {inverter: *not key and value pairs}

# ROWS
test logic-row-inverter-two "two inverter fingers share their output strip" -body {
    kiesel::logic_row [dict get [kiesel::logic_units inverter] n] 2
} -result {{A A} {VSS Y VSS}}

test logic-row-nand-two "the mirrored copy keeps its own series node" -body {
    kiesel::logic_row [dict get [kiesel::logic_units nand2] n] 2
} -result {{A B B A} {VSS m1 Y m2 VSS}}

test logic-row-nor-three "parallel NMOS repeat without mirroring" -body {
    kiesel::logic_row [dict get [kiesel::logic_units nor2] n] 3
} -result {{A B A B A B} {Y VSS Y VSS Y VSS Y}}

test logic-row-latch-two "the latch's PMOS stacks mirror around QB" -body {
    kiesel::logic_row [dict get [kiesel::logic_units sr_latch] p] 2
} -result {{QB R S Q Q S R QB} {Q m1 VDD k1 QB k2 VDD m2 Q}}

# DRAWN CELLS
foreach {function drive widths} {
    inverter  3  {w_n 1.5 w_p 3}
    nand2     1  {}
    nor2      2  {l 0.7}
    sr_latch  3  {}
} {
    test logic-$function-drc-clean "$function, drive $drive $widths" -body {
        set name logic_${function}_probe
        kiesel::$function [logic_test::parameters name $name drive $drive {*}$widths]
        logic_test::drc_errors $name
    } -result 0
}

test logic-inverter-subcircuit "three fingers a row, drains on the left strip" -body {
    logic_test::subcircuit logic_inverter_probe
} -result [list {.subckt logic_inverter_probe A Y VDD VSS} \
    [logic_test::device MN1 VSS A Y n 1.5] [logic_test::device MN2 Y A VSS n 1.5] \
    [logic_test::device MN3 VSS A Y n 1.5] \
    [logic_test::device MP1 VDD A Y p 3] [logic_test::device MP2 Y A VDD p 3] \
    [logic_test::device MP3 VDD A Y p 3] {.ends logic_inverter_probe}]

test logic-nand-subcircuit "series NMOS, parallel PMOS" -body {
    logic_test::subcircuit logic_nand2_probe
} -result [list {.subckt logic_nand2_probe A B Y VDD VSS} \
    [logic_test::device MN1 VSS A m1 n 2] [logic_test::device MN2 m1 B Y n 2] \
    [logic_test::device MP1 VDD A Y p 2] [logic_test::device MP2 Y B VDD p 2] \
    {.ends logic_nand2_probe}]

test logic-latch-ports "set and reset, both outputs, then the rails" -body {
    lindex [logic_test::subcircuit logic_sr_latch_probe] 0
} -result {.subckt logic_sr_latch_probe S R Q QB VDD VSS}

test logic-latch-devices "two cross-coupled NOR2 gates a copy" -body {
    set lines [logic_test::subcircuit logic_sr_latch_probe]
    list [llength [lsearch -all $lines *nfet*]] [llength [lsearch -all $lines *pfet*]] \
        [lsearch -inline $lines {XMN3 *}] [lsearch -inline $lines {XMP4 *}]
} -result [list 12 12 [logic_test::device MN3 QB Q VSS n 1] [logic_test::device MP4 k1 Q QB p 4]]

cleanupTests
