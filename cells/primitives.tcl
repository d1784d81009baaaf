set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require kiesel
source [file join $root cells primitive_sizes.tcl]
source [file join $root cells stage_parts.tcl]

set folder [file join $root build]
set status 0
foreach {kind cells} [concat $primitive_sizes $stage_parts] {
    foreach {cell values} $cells {
        set values [dict remove $values tail_current reference_current]
        if {[catch {kiesel::$kind [dict merge $values [list name $cell folder $folder]]} message]} {
            puts stderr "$cell: $message"
            set status 1
        } else {
            puts "built $cell"
        }
    }
}
quit -noprompt
exit $status
