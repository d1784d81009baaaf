namespace eval deck_cases {}

# DECK RUN
# The case goes in after the bench's first line, because ngspice takes the
# first line as the title. A run that fails, hangs, drops a netlist line or
# prints anything but the expected count of numbers is an error, never a
# set of readings. Options: -substitute {text replacement ...} changes the
# bench, -include {file ...} adds netlists from tests/cases, -post 0
# leaves out the bench's check for dropped lines, and -netlist FILE takes
# the case netlist from FILE in place of tests/cases/BENCH_CASE.spice.
proc deck_cases::run {bench case figure count args} {
    set options [dict merge {-substitute {} -include {} -post 1 -netlist {}} $args]
    if {[dict size $options] != 4} {
        error "$bench: unknown option in '$args'"
    }
    set substitutions [dict get $options -substitute]
    set root $::env(KIESEL_ROOT)
    set netlist [dict get $options -netlist]
    if {$netlist eq ""} {
        set netlist [file join $root tests cases ${bench}_$case.spice]
    }
    if {![file isfile $netlist]} {
        error "$bench: no case netlist $netlist"
    }
    set includes {}
    foreach name [dict get $options -include] {
        set file [file join $root tests cases $name]
        if {![file isfile $file]} {
            error "$bench: no netlist $file"
        }
        lappend includes $file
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
    foreach file $includes {
        puts $channel ".include $file"
    }
    puts -nonewline $channel [string map $substitutions $body]
    close $channel

    # simulation
    set ::env(OMP_NUM_THREADS) 1
    set failed [catch {exec timeout 60 ngspice -b $deck 2>@1} output status]
    set channel [open $log w]
    puts -nonewline $channel $output
    close $channel
    if {$failed} {
        if {[lindex [dict get $status -errorcode] end] == 124} {
            error "$bench: ngspice timed out on $case after 60 s"
        }
        error "$bench: ngspice failed on $case: [join [lsearch -all -inline [split $output \n] *rror*] {; }]"
    }

    # dropped lines
    if {[dict get $options -post] && [catch {exec python3 [file join $root benches dropped_lines.py] $log} message]} {
        error "$bench: $message"
    }

    # ngspice goes on after an error in a control block, or a condition it
    # could not evaluate, and exits 0
    set errors [lsearch -all -inline -regexp [split $output \n] {^(Error|Warning from checkvalid)}]
    if {[llength $errors]} {
        error "$bench: ngspice error on $case: [join $errors {; }]"
    }

    if {[catch {figure $output $figure} values]} {
        error "$bench: $case $values"
    }
    if {[llength $values] != $count} {
        error "$bench: $case printed [llength $values] $figure values, expected $count"
    }
    return [list $values $output]
}

# Every value printed under a figure's name, in order
proc deck_cases::figure {output figure} {
    set values {}
    foreach line [split $output \n] {
        if {[string first $figure $line] != 0} continue
        if {![regexp {^(\S+) = (\S+)\s*$} $line -> name value] || $name ne $figure} {
            error "printed '$line'"
        }
        # Tcl reads nan and inf as doubles, and every spelling of them holds an n.
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "printed '$line'"
        }
        lappend values $value
    }
    return $values
}

# LIMITS OF A ROW
# Reads the [[spec]] tables of a configuration (primitives unless another is
# named, for example mdac) and of its locked limits. Other tables are not
# rows and are passed over whole.
proc deck_cases::row {name {configuration primitives}} {
    set root $::env(KIESEL_ROOT)
    set found {}
    foreach file [list [file join $root signoff $configuration.toml] [file join $root signoff $configuration.limits.toml]] {
        if {![file isfile $file]} {
            error "no configuration file $file"
        }
        set channel [open $file]
        set text [read $channel]
        close $channel
        set table ""
        set number 0
        set rows {}
        foreach line [split $text \n] {
            incr number
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} continue
            if {[regexp {^\[\[?([a-z_.]+)\]\]?$} $line -> table]} {
                if {$table eq "spec"} {
                    lappend rows {}
                }
                continue
            }
            if {$table ne "spec"} continue
            if {![regexp {^([a-z_]+)\s*=\s*(.*)$} $line -> key value]} {
                error "$file line $number: cannot read '$line'"
            }
            regexp {^"(.*)"$} $value -> value
            set last [lindex $rows end]
            dict set last $key $value
            lset rows end $last
        }
        foreach row $rows {
            if {[dict exists $row name] && [dict get $row name] eq $name} {
                lappend found $row
            }
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] \[\[spec\]\] rows named '$name' in $configuration"
    }
    return [lindex $found 0]
}

# Values of a list that lie outside a row's limits
proc deck_cases::outside {name values {configuration primitives}} {
    set row [row $name $configuration]
    set outside {}
    foreach value $values {
        if {([dict exists $row min] && $value < [dict get $row min])
                || ([dict exists $row max] && $value > [dict get $row max])} {
            lappend outside $value
        }
    }
    return $outside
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
