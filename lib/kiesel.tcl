namespace eval kiesel {
    variable library [file dirname [file normalize [info script]]]
    variable units_per_um 1000
}

foreach part {parameters geometry netlist devices guard_ring differential_pair capacitor_array sampling_switch current_mirror differential_route logic} {
    source [file join $kiesel::library $part.tcl]
}

package provide kiesel 0.1
