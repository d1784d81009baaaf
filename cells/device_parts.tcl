set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells stage_parts.tcl]
dict for {kind cells} $stage_parts {
    if {$kind eq "capacitor_array"} continue
    foreach cell [dict keys $cells] {
        puts [file join build gds $cell.gds]
    }
}
