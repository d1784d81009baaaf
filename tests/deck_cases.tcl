namespace eval deck_cases {}

# DECK RUN
# The case goes in after the bench's first line, because ngspice takes the
# first line as the title. A run that fails, hangs or prints anything but
# the expected count of numbers is an error, never a set of readings.
proc deck_cases::run {bench case figure count {substitutions {}}} {
    set root $::env(KIESEL_ROOT)
    set netlist [file join $root tests cases ${bench}_$case.spice]
    if {![file isfile $netlist]} {
        error "$bench: no case netlist $netlist"
    }
    set channel [open [file join $root benches $bench.sp]]
    set lines [split [read $channel] \n]
    close $channel
    set body [join [lrange $lines 1 end] \n]
    foreach {field value} $substitutions {
        if {[string first $field $body] < 0} {
            error "$bench: the bench has no $field to fill in"
        }
    }

    # deck
    set scratch [file join [tcltest::temporaryDirectory] $bench]
    file mkdir $scratch
    set deck [file join $scratch $case.sp]
    set log [file join $scratch $case.log]
    file delete -force $deck $log
    set channel [open $deck w]
    puts $channel [lindex $lines 0]
    puts $channel ".include $netlist"
    puts -nonewline $channel [string map $substitutions $body]
    close $channel

    # simulation
    set ::env(OMP_NUM_THREADS) 1
    set failed [catch {exec timeout 60 ngspice -b $deck 2>@1} output options]
    set channel [open $log w]
    puts -nonewline $channel $output
    close $channel
    if {$failed} {
        if {[lindex [dict get $options -errorcode] end] == 124} {
            error "$bench: ngspice timed out on $case after 60 s"
        }
        error "$bench: ngspice failed on $case: [join [lsearch -all -inline [split $output \n] *rror*] {; }]"
    }

    # figure
    set values {}
    foreach line [split $output \n] {
        if {[string first $figure $line] != 0} continue
        if {![regexp {^(\S+) = (\S+)\s*$} $line -> name value] || $name ne $figure} {
            error "$bench: $case printed '$line'"
        }
        # Tcl reads nan and inf as doubles, and every spelling of them holds an n.
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "$bench: $case printed '$line'"
        }
        lappend values $value
    }
    if {[llength $values] != $count} {
        error "$bench: $case printed [llength $values] $figure values, expected $count"
    }
    return [list $values $output]
}

# COMPARISON
# Readings away from the expected ones, each given as its label and value.
# Unless a tolerance is given, a zero must hold within 1e-6 and any other
# value within 0.0005.
proc deck_cases::misread {values expected labels {tolerance ""}} {
    if {[llength $values] != [llength $expected] || [llength $values] != [llength $labels]} {
        error "[llength $values] readings against [llength $expected] expected values and [llength $labels] labels"
    }
    set misread {}
    foreach value $values target $expected label $labels {
        set limit [expr {$tolerance ne "" ? $tolerance : $target == 0 ? 1e-6 : 5e-4}]
        if {abs($value - $target) > $limit} {
            lappend misread "$label $value"
        }
    }
    return $misread
}
