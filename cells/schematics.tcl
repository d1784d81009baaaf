namespace eval schematics {}

proc schematics::read_text {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# Subcircuits a netlist defines, and the ones its X lines call
proc schematics::scan {text} {
    set text [string map {"\n+" " "} $text]
    set defined {}
    set called {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} continue
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            lappend defined [lindex $fields 1]
        } elseif {[string index $first 0] eq "x"} {
            set names [lsearch -all -inline -not -glob [lrange $fields 1 end] *=*]
            if {[llength $names] < 2} {
                error "cannot read the instance line '$line'"
            }
            lappend called [lindex $names end]
        }
    }
    return [list [lsort -unique $defined] [lsort -unique $called]]
}

# The hand-written netlist with every subcircuit it calls in front of it,
# once each. A call is looked up first among the hand-written cells, then
# among the parts the library wrote. Kit devices are left to the simulator.
proc schematics::assemble {source cells parts} {
    set text [read_text $source]
    lassign [scan $text] defined
    set pending [list $text]
    set front {}
    while {[llength $pending]} {
        set pending [lassign $pending current]
        foreach name [lindex [scan $current] 1] {
            if {$name in $defined || [string match sky130_fd_pr__* $name]} continue
            set file [file join $cells $name.spice]
            if {![file isfile $file]} {
                set file [file join $parts $name.spice]
            }
            if {![file isfile $file]} {
                error "[file tail $source] calls $name, which is neither defined there, nor a cell in $cells, nor a part in $parts"
            }
            set called [read_text $file]
            set defined [concat $defined [lindex [scan $called] 0]]
            if {$name ni $defined} {
                error "$file does not define $name"
            }
            lappend pending $called
            set front [concat [list $called] $front]
        }
    }
    return "[join $front {}]$text"
}

proc schematics::main {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: tclsh cells/schematics.tcl BUILD_FOLDER"
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    set build [lindex $arguments 0]
    set cells [file join $root schematics]
    set output [file join $build stage]
    file mkdir $output
    foreach source [lsort [glob -nocomplain -directory $cells *.spice]] {
        set text [assemble $source $cells [file join $build schematic]]
        set channel [open [file join $output [file tail $source]] w]
        puts -nonewline $channel $text
        close $channel
        puts "assembled [file tail $source]"
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {schematics::main $::argv} message]} {
        puts stderr "schematics: $message"
        exit 1
    }
}
