namespace eval kiesel {}

proc kiesel::fail {owner message} {
    return -code error -errorcode [list KIESEL PARAMETER $owner] "$owner: $message"
}

proc kiesel::to_nm {owner key value} {
    # inf and nan pass string is double
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        fail $owner "parameter '$key' is '$value', not a length in um"
    }
    set nm [expr {round($value * 1000.0)}]
    if {abs($nm - $value * 1000.0) > 1e-6 || $nm % 5 != 0} {
        fail $owner "parameter '$key' is $value um, off the 0.005 um grid"
    }
    return $nm
}

proc kiesel::check_value {owner key kind value limits} {
    switch -- $kind {
        length {
            set nm [to_nm $owner $key $value]
            lassign $limits low high
            if {$low ne "" && $nm < [to_nm $owner $key $low]} {
                fail $owner "parameter '$key' is $value um, below the minimum $low um"
            }
            if {$high ne "" && $nm > [to_nm $owner $key $high]} {
                fail $owner "parameter '$key' is $value um, above the maximum $high um"
            }
            return $nm
        }
        integer {
            if {![string is integer -strict $value]} {
                fail $owner "parameter '$key' is '$value', not a whole number"
            }
            lassign $limits low high
            if {$low ne "" && $value < $low} {
                fail $owner "parameter '$key' is $value, below the minimum $low"
            }
            if {$high ne "" && $value > $high} {
                fail $owner "parameter '$key' is $value, above the maximum $high"
            }
            return $value
        }
        current {
            if {![string is double -strict $value] || [string match -nocase *n* $value] || $value <= 0} {
                fail $owner "parameter '$key' is '$value', not a current in A"
            }
            lassign $limits low high
            if {$low ne "" && $value < $low} {
                fail $owner "parameter '$key' is $value A, below the minimum $low A"
            }
            if {$high ne "" && $value > $high} {
                fail $owner "parameter '$key' is $value A, above the maximum $high A"
            }
            return $value
        }
        choice {
            if {$value ni $limits} {
                fail $owner "parameter '$key' is '$value', not one of [join $limits {, }]"
            }
            return $value
        }
        name {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
                fail $owner "parameter '$key' is '$value', not a net or cell name"
            }
            return $value
        }
        path {
            if {$value eq "" || [regexp {\s} $value]} {
                fail $owner "parameter '$key' is '$value', not a folder path"
            }
            return $value
        }
        list {
            if {[catch {llength $value}]} {
                fail $owner "parameter '$key' is '$value', not a Tcl list"
            }
            return $value
        }
        box {
            if {[llength $value] != 4} {
                fail $owner "parameter '$key' is '$value', not four coordinates in um"
            }
            set corners {}
            foreach coordinate $value {
                lappend corners [to_nm $owner $key $coordinate]
            }
            lassign $corners x1 y1 x2 y2
            if {$x2 <= $x1 || $y2 <= $y1} {
                fail $owner "parameter '$key' is '$value', an empty box"
            }
            set width [expr {$x2 - $x1}]
            set height [expr {$y2 - $y1}]
            lassign $limits low
            if {$low ne "" && min($width, $height) < [to_nm $owner $key $low]} {
                fail $owner "parameter '$key' is '$value', narrower than $low um"
            }
            return $corners
        }
        default {
            error "$owner: schema kind '$kind' of '$key' is unknown"
        }
    }
}

# RESOLVE
# Parameter schemas are lists of {key kind default limits}. A default of
# {} marks a required key. Lengths are given in um and returned in nm.
proc kiesel::resolve {owner schema given} {
    if {[llength $given] % 2 != 0} {
        fail $owner "parameters '$given' are not key and value pairs"
    }
    set known {}
    foreach entry $schema {
        lappend known [lindex $entry 0]
    }
    dict for {key value} $given {
        if {$key ni $known} {
            fail $owner "unknown parameter '$key'"
        }
    }
    set resolved {}
    foreach entry $schema {
        lassign $entry key kind default limits
        if {[dict exists $given $key]} {
            set value [dict get $given $key]
        } elseif {$default ne ""} {
            set value $default
        } else {
            fail $owner "missing parameter '$key'"
        }
        dict set resolved $key [check_value $owner $key $kind $value $limits]
    }
    return $resolved
}
